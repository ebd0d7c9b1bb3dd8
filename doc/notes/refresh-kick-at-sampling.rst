Served columns kicked when SMP closes (open)
============================================

In the array bench every served column moves together by about 1% at the
typical corner, and up to 3.4% at the slow corner, when SMP_k closes at cycle 1
of slot k, and recovers over 2 to 5 us. The budget of the architecture is 0.1%.
Sigma is not affected, because all served columns move together, but the bias
level of every bus moves for a few microseconds in each slot.

The cause is charge that OUT_k brings from its bus. At cycle 0 OUT_k leaves
the bus at about 0.7 V and joins LINE, which is parked near VG. Its wire and
junction capacitance, about 5 fF, carries roughly 2 fC onto LINE. Nothing
drives LINE during cycle 0, because the column sinks about what ICAL sources,
so the charge stays there until SMP closes and shares it with G_k. G_k then
steps by about 1 mV and couples to VB through Cc.

Attempts, all on the array bench at the typical corner, schematic:

1. VB decoupled by 3 pF (the design as it stands): settle_excursion_pct 1.16.
2. The ICAL park switch released about 0.45 us after CALEN rises, so that the
   replica diode could pull LINE back to VG during cycle 0: 2.05. The column
   and the replica share ICAL while both are on LINE, so LINE settles near the
   gate voltage of 50 nA, about 50 mV low, and the kick changes sign.
3. Reference, copy and keeper sinks enlarged to 160 um2 for matching, with
   the VB capacitor cut to 0.6 pF to keep start-up inside 50 us: 2.08. The
   gate capacitance of the larger devices did not make up for the smaller
   capacitor.

The item stays open. Ways not yet tried are a small compensating capacitor
driven by CALEN onto LINE, and a larger VB capacitor with a start-up aid.

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.
