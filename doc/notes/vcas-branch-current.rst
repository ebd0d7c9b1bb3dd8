VCAS branch over its current budget
===================================

The VCAS branch copy was first made of eight unit devices in series, the same
W/L as the 0.25/40 um device it replaced. Uncascoded, at a drain voltage near
0.7 V, it carried 28.6 nA at typical, 27.0 nA at slow and 30.8 nA at fast, so
the branch took 54 to 62 nA against its 50 nA budget. Operating points of
bls_ref were run in plain ngspice on the schematic.

The copy is now twelve units in series. The VCAS diode was lengthened from
28 to 46 um to keep the sink VDS in its band. The branch then takes 36 to 40 nA
and bls_ref draws 336 to 342 nA in all, reference included.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
