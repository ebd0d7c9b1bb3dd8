Booster loop phase margin
=========================

With 0.3 by 4 um PMOS loads the booster loop had 52.6 degrees of phase margin
at typical, 55.7 at slow and 50.7 at fast in use (booster bench, double
injection at the cascode gate, schematic column with the stand-in bias). The
second pole sits at the sink drain, about 6 to 8 MHz (the cascode's gm at 100 nA
over the pair's gate and the drain junctions), close to the loop's 5 MHz
unity gain. Shorter loads (0.3 by 1 um) moved the mirror pole up but also the
unity gain, to 7 MHz, and the margin fell to 48 degrees.

A gate capacitor on CG (an NMOS of 0.6 by 0.5 um, about 3.5 fF) brings the unity
gain to about 3.2 MHz. The margin is then 67 to 76 degrees at the three corners,
in use and in calibration, and the returning column stays within 0.06% of its
settled current 200 ns after its handover at fast.
