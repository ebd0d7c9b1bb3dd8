Probes lost once the array was extracted
========================================

The noise and loop benches first placed buslinesink as one instance and
probed G of column 0 as xdut.xarray.xcol0.g. Once bls_sinkarray was simulated
from its extracted layout, that node no longer existed. The extracted array
is flat, its nets are named like xcol0_g, and sign-off renames a probe only
where the listed cell is instanced in the deck itself, not inside another
subcircuit. The noise run stopped with a fatal ngspice error and the loop run
found no loop gain.

Both benches now place bls_ref, bls_sinkarray and bls_tmux at top level
(benches/slot_fixture.inc), so the probe xarray.xcol0.g is renamed with the
rest of the array. The noise bench takes its gm/ID replica from column 0 of a
second array for the same reason, since bls_column alone is not a cell of the
extracted netlist.
