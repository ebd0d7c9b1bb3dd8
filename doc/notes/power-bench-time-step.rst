Power bench stopped on the standard-cell sequencer
==================================================

The first power bench simulated the whole circuit with the sequencer as the
kit's standard cells, about 2,300 transistors with PSP models. Its runs at the
typical corner stopped with "Timestep too small" at 6 to 78 us, always at a
clock edge, on a different node from run to run (vddi, iref, ical, clk). The
sequencer's cells alone stopped the same way at 18 to 158 us under trap, gear,
KLU, a tighter reltol, a shunt conductance and a clock written as a repeated
PWL. A whole-circuit run with a PULSE clock went through 150 us, but the cells
missed clock edges and never left their settling wait. Even a run that does not
stop costs 13 to 34 CPU-seconds per simulated microsecond on the cells, so the
round that the bench judges would take 30 to 50 CPU-minutes.

One cells-only run (gear, reltol 1e-4, KLU, 50 ns step) went through 160 us and
matched the RTL cycle by cycle. It gave 0.49 uW over the first refresh round,
and stands as the transistor-level reference for the sequencer.

The bench is now a command in two parts over the same judged round, the second
refresh round. The analog blocks run on transistors with the sequencer in
d_cosim, as in the array bench, and their supply power is averaged between the
second and third rising edges of LSEL0. The synthesised netlist then runs in
Icarus on the kit's cell models with the same clock and reset, and its VCD over
exactly that window gives OpenSTA the switching activity for report_power with
the kit's typical Liberty. The run stops with an error if the gate-level
netlist does not open the round within 10 ns of where the d_cosim sequencer
did, or if any pin is left without activity.

The Liberty figure is pessimistic. The kit's flip-flops carry, on the clock
pin, conditional internal-power groups that cover every reachable state and
also one group without a condition. report_power adds the unconditional group
to the conditional ones, which counts the clock energy of each flip-flop about
twice. Over the first round (the activity run of the power command at typical,
repeated with its window set to 67.5 to 147.5 us) report_power gives 0.83 uW, of
which the unconditional groups beside conditional ones make 0.31 uW. Without
them the figure is 0.53 uW, within 8% of the 0.49 uW transistor run. The bench
prints report_power's figure unchanged, so the power row is judged on the
pessimistic value.
