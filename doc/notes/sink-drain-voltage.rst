Sink drain voltage too low for the output resistance
====================================================

With VCAS from a 0.15/5 um diode the sinks ran at a drain voltage of 55 to
70 mV, little more than two thermal voltages. The sink was then barely out of
triode, the cascode gain was low, and the column current rose 5% from
calibration (OUT at VG) to use (OUT at 0.6 V). Operating points of one
calibrated column, with its gate held at the calibrated value and OUT at 0.3
and 0.6 V, gave an output resistance near 44 MOhm at the typical corner,
schematic.

The VCAS diode was lengthened to 45 um, which puts the sinks at 150 to 190 mV
across the corners, and the cascodes were lengthened to 4 um. The same
operating points give 0.5 nA between 0.3 and 0.6 V at the fast corner, and the
busrange bench gives 0.9% at the slow corner (schematic).

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
