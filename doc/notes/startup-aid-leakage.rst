Start-up aid leaking into the bias
==================================

The first start-up aids were off at a gate-source voltage of zero, and at the
fast corner (ff, 70 C) that is too much. Operating points of single devices
and of bls_ref were run in plain ngspice on the schematic.

A PMOS kick from VDD into VB, off with its gate at VDD, leaked 15 pA at
0.15/2 um and 7.5 pA at 0.15/4 um, against a limit of 10 pA (0.01% of the
reference). An NMOS pull-down on pv, off with its gate at VSS, leaked several
nanoamperes into the VCAS branch. VCAS moved from 0.2611 to 0.2698 V and VB
from 0.2852 to 0.2817 V at the fast corner.

Every kick device is now an NMOS whose source sits on VB or VCAS, so kd at VSS
leaves it at minus VB or minus VCAS. The pv pull-down discharges into VB for
the same reason. The followers then leak 1.85 pA in all at the fast corner.

The detector that ends the kick first had its gate on VB. Gate tunnelling in
the kit's model costs about 8 pA for each 0.2/4 um unit at the fast corner, so
the eight detector units took 67 pA from the reference. The detector gate now
sits on VCAS. VCAS is common to the reference and to every column, so the
shift it gets there (well under a millivolt) moves them alike.
