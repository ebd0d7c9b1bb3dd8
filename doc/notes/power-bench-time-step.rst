Power bench stopped on the standard-cell sequencer
==================================================

The power bench simulates the whole circuit with the sequencer as the kit's
standard cells, about 2,300 transistors with PSP models. Its first runs at the
typical corner stopped with "Timestep too small" at 6.5 to 78 us, at a clock
edge each time, on a different node from run to run (vddi, iref, clk). The
sequencer's cells alone, in separate runs, stopped the same way at 18 to 158 us
under trap, gear, KLU, a tighter reltol and a shunt conductance.

Two things helped. A long PULSE clock can lose the breakpoint of an edge, so one
step spans the whole edge; the clock is now a repeated PWL whose corners are
breakpoints. A capacitance of a femtofarad on every node (the cshunt option)
keeps the fast internal nodes of the cells from stalling the step.
