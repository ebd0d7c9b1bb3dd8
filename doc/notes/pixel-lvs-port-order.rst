LVS of the pixel before its LEF exists
======================================

The first check of bls_pixel with ``signoff run signoff/bls_pixel.toml
--only drc,lvs`` reported an error on the lvs item port_order, "there is no
file build/lef/bls_pixel.lef", beside the device mismatch. Since the cell's
entry names a LEF, sign-off's lvs reads the port order from it, and the LEF
had not been written yet.

Build ``make build/lef/bls_pixel.lef`` after the GDS and before any check of
the cell, including a partial one.
