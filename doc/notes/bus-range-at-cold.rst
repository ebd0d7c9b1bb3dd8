Bus range missed at the slow corner
===================================

Once bls_ref was built from the sink's unit device, the busrange bench at the
slow corner gave 2.01% against the 2% row, where the first circuit had given
0.90%. The sinks sat at 137 mV of drain voltage there, and the extracted array
still let the sink drain move by about 10 mV as the bus went from 0.3 to
0.8 V. At 0 C and 137 mV the sink's current still follows its drain by about
0.2% per millivolt, so the column lost its output resistance.

Raising the sink drain voltage everywhere was not open, because the fast
corner needs it low: there the gate sits at 0.28 V and the cascode needs its
5 UT of headroom in calibration (161 mV against 148 mV). The VCAS diode now
stands on a wide diode (640 um by 0.5 um, eight fingers), whose gate voltage
is small and falls with temperature, so it lifts VCAS at the cold, slow corner
and leaves the hot, fast corner almost where it was. A single wide finger gave
a little more lift than eight, and the width was set with the fingers drawn.
The sink drain voltage is now 147 mV at slow, 130 mV at typical and 129 mV at
fast (bypass_level bench, signoff sim, extracted array), inside the 80 to
150 mV of the budget, and busrange at slow gives 1.54%. The start-up times,
the copy and the aid's leak moved by less than 1 us, 0.03% and 0.01 pA.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
