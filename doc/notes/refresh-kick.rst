Slot end kicked VB and VCAS
===========================

A hold run (one column, refreshed at 10 and 90 us, then held 100 us) first
gave a drift of 2.5% at every corner, schematic. The held gate was fine: G
minus VB stayed within 0.1 mV. The drift was VB recovering from a 3 mV step at
the end of the slot, and VCAS from a 7 mV step.

Two paths caused it. When LSEL fell the keeper lost its bus, its drain
collapsed and its 40 um2 sink went into triode, pulling gate charge out of VB.
When CALEN fell, ICAL went back to a replica node that had decayed towards
ground, and the replica's cascode coupled that 0.27 V swing into VCAS.

The keeper now has a park path: a chain of eight series PMOS, one gated by each
LSEL, lets it draw from a PMOS diode whenever no slot is open, so its drain
never collapses. The replica is a plain diode with no cascode. VCAS and the
PMOS bias pv were given decoupling capacitors. The same hold run then gives
0.01 to 0.17% at the slow and fast corners.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
