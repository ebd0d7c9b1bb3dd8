Power bench stopped on the standard-cell sequencer (open)
=========================================================

The power bench simulates the whole circuit with the sequencer as the kit's
standard cells, about 2,300 transistors with PSP models. Its runs at the typical
corner stop with "Timestep too small" at 6 to 78 us, always at a clock edge,
on a different node from run to run (vddi, iref, ical, clk). The sequencer's
cells alone, in separate runs, stopped the same way at 18 to 158 us under trap,
gear, KLU, a tighter reltol, a shunt conductance and a clock written as a
repeated PWL. One cells-only run (gear, reltol 1e-4, KLU, 50 ns step) went
through 160 us and matched the RTL cycle by cycle; it gave 0.49 uW over the
first refresh round.

A whole-circuit run with a PULSE clock, 1 fF on every node, reltol 1e-3, KLU
and a 50 ns step went through 150 us without a stop, but the cell netlist never
left its settling wait: a long PULSE source can lose the breakpoint of an edge,
so one step spans the edge and the cells miss it. The bench keeps the repeated
PWL clock, whose corners are breakpoints, and 1 fF on every node (the cshunt
option); it stops at 68 us.

The power row stays open. The array bench prints the analog supply power over
its judged round (analog_uw, 1.42 uW at typical, schematic, with the sequencer
in d_cosim), which with the 0.49 uW above gives an estimate of 1.9 uW against
the 2.5 uW limit.
