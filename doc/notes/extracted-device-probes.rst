Device probes lost once the reference was extracted
===================================================

The startup_aid bench read the off-state current of the start-up aid from the
devices of bls_ref, as @n.xref.xmks.nsg13_lv_nmos[ise] and the like. The
extracted netlist renumbers every device (X0, X1 and so on), so once bls_ref
was simulated from its layout those vectors no longer existed.

The bench now biases replicas of the two kick devices and the detector with
the node voltages of the reference's operating point (kd, VB, the cascode
gate cgr and VBB), in a second operating point, and reads their currents from
their own sources. On the schematic the replicas give 1.0976 pA at fast
against 1.0975 pA from the device probes. The replicas take the kit's
default junction areas, where the extracted devices have the drawn ones.
