Returning column and its drain wiring
=====================================

With the drains shielded, the array bench at typical on the extracted array
(`signoff sim signoff/buslinesink.toml array --corner typical`, no mismatch)
gives a served-column excursion of 1.11% over the whole slot. The held columns
on the other buses move by at most 0.07% (at the SMP edge of cycle 8). Two cases
on bus k remain: the spare's arrival in cycle 0 (0.43% at 260 ns, design note
"Spare arrival on its bus") and column k's own return at cycle 9, 0.55 to 1.20%
at 260 ns. The second grows with the drain wiring of the column, which runs
from its cascode under its own capacitor to the sink halves at the array
centre: 21 fF for column 3 gives 0.55%, 39 fF for column 6 gives 1.20%.

At cycle 9 OUT_k steps from the line (near VG) to its bus (0.69 V at typical).
The step lifts the cascode gate through the cascode's Cgd and the wiring, and
the cascode gate must also move from its calibration level (the cascode close
to triode, with OUT at VG) to its level in use. The cascode then charges the
drain node, and the charge comes from the bus. A scratch deck with the
prototype column, a 0.4 V handover through the kit's transmission gates and an
added drain capacitance gave, 200 to 300 ns after the handover:

.. list-table::
   :header-rows: 1

   * - Drain capacitance, change tried
     - typical
     - fast
   * - none added, 3.5 fF on CG
     - 0.022%
     - 0.056%
   * - 15 fF
     - 0.13%
     - 0.36%
   * - 35 fF
     - 0.70%
     - 2.1%
   * - 35 fF, 10 fF on CG
     - 0.49%
     - 1.17%
   * - 35 fF, 25 fF on CG
     - 0.95%
     - 2.6%
   * - 35 fF, cascode 0.15 by 0.5 um
     - 0.44%
     - 1.67%
   * - 35 fF, bus gate edge 50 to 150 ns
     - 1.2 to 8.1%
     - 3.3 to 5.9%

A stiffer cascode gate slows the move between the two levels, a narrower
cascode couples less but needs more gate swing, and a slower bus gate moves the
error later into the judged window. None reaches the 0.1% of the refresh_kick
row, which stays pending. The ways not yet tried are a floorplan that puts each
cascode and booster beside its own sink halves, so that the drain node stays a
few femtofarads, and a lower VDSR at the fast process, so that the cascode
stays saturated in calibration and its gate need not move.
