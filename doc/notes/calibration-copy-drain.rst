Calibration copy above the reference
====================================

With unit-device mirrors, the calibration copy carried 102.9 nA at typical,
100.8 nA at slow and 105.7 nA at fast for a 100 nA reference. The sink VDS
was near 110 mV then. Operating points of bls_ref with the sink array in
bypass were run in plain ngspice on the schematic.

The reference cascode has its drain on VB, about 0.3 V, while the copy cascode
had its drain on the PMOS mirror diode, 0.7 to 0.9 V. The cascode's gate
voltage falls with its drain voltage, which raised the copy's sink VDS by up to
11 mV. At this VDS the unit sinks are not saturated and change by about 0.5%
per millivolt. A column calibrated with that ICAL would then carry the copy
error and its own bus-level error on top, about 9% at fast.

The reference now has a diode on top of its cascode (mr3, gate and drain on
IREF), and VB is taken from the cascode drain through rb. The copy has the same
device (mcp3, gate on IREF) between its cascode and the PMOS mirror, so both
cascode drains sit at VB. ICAL is then within 0.07% of the reference at the
three corners (bypass_level bench, plain ngspice, schematic bls_ref with the
extracted sink array). IREF rises by one cascode gate voltage, to 0.44 to 0.74 V.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
