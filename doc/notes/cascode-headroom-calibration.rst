Cascode headroom in calibration at the fast corner
==================================================

During calibration OUT is tied to G, so the cascode keeps only VG minus the
sink drain voltage. This kit's sg13_lv_nmos has a low threshold: a 2/4 um sink
carries 100 nA at VG = 0.13 V at the fast corner (ff, 70 C), which leaves the
cascode nothing. DC sweeps of single devices at the three corners showed it.

The sink was narrowed to W/L = 0.025 (0.2/8 um). Its gate then sits at 0.26 V
at the fast corner and 0.39 V at the slow one, and the cascode keeps about
4 UT at the fast corner. At 100 nA this device is in moderate inversion (slope
factor near 3 at the operating point), which also lowers the current error per
millivolt of held offset.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
