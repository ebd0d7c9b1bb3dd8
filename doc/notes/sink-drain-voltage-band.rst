Sink drain voltage above its band
=================================

With unit-device mirrors and the 45 um VCAS diode, the sinks ran at 160 mV at
typical, 168 mV at slow and 161 mV at fast, above the 80 to 150 mV band. At
the fast corner VB was 0.274 V, which left the cascode only 113 mV in
calibration against the 148 mV (5 UT at 70 C) it needs. Operating points of
bls_ref with the sink array in bypass were run in plain ngspice on the
schematic.

Below about 200 mV the unit sinks are not saturated, so a lower VDS costs
bypass accuracy: the column in use, with its drain at 0.6 V, sits a few
millivolts higher than the reference, at about 0.5% per millivolt. The VCAS
diode (0.15/46 um with a twelve-unit copy) puts the sinks at 129 to 137 mV in
use and 122 to 133 mV in the reference, which keeps 162 mV of cascode headroom
at the fast corner and leaves the bypass mean 0.5 to 2.4% above the reference.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
