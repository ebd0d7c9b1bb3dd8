PMOS cascode out of headroom at the slow corner
===============================================

The first calibration mirror stacked two PMOS diodes on its input side. At the
slow corner (ss, 1.08 V, 0 C) each diode took about 0.47 V, which left the
drain of the NMOS copy cascode at 0.14 V and put the copy in triode. An
operating point of bls_ref with one column in calibration showed it, schematic.

The mirror is now a wide-swing cascode. Both PMOS cascodes take their gate from
pv, the PMOS diode of the VCAS branch, which sits one small-W/L VSG below VDD.
The mirror devices then keep about 0.1 V across them and the copy drain sits
near 0.59 V at the slow corner.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
