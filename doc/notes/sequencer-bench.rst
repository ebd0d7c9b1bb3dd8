Sequencer bench and reset test
==============================

The sequencer bench (seq_bench) runs bls_sequencer with the real-number model
of the array in Icarus and counts failed checks. It keeps its own slot count
from the rising clock edges after reset release. The first slot after the
settling wait begins at the 66th edge, two for the release synchroniser and 64
for the wait itself. The outputs are judged 1 ps after every clock edge
against that count, and at every output change for the edge it came on. The
timing checked is that of the RTL:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Output
     - Rises
     - Falls
   * - LSEL_k
     - at the boundary into a refresh slot of column k, or a test slot on it
     - at the edge into cycle 9, or stays on into a test slot of the same column
   * - SMP_k
     - at the edge into cycle 1 of a refresh slot
     - at the edge into cycle 8, after seven cycles
   * - CALEN
     - at reset, and at the boundary out of a test slot
     - at the boundary into a test slot
   * - PRE
     - at reset, at the edge into cycle 9 of a refresh slot, and at the
       boundary out of a test slot
     - with SMP_k at the edge into cycle 1, and at the boundary into a test
       slot
   * - PADEN
     - with LSEL_k in a test slot
     - at the edge into cycle 9 of the last test slot
   * - BYPC
     - all bits at the boundary into a bypass slot
     - bit k at the boundary into the first refresh slot of column k
   * - READY
     - at the boundary after nine complete refresh slots in a row
     - at the boundary into a bypass or test slot

Refresh runs through columns 0 to 8 and starts again at column 0 after every
bypass or test slot. A refresh slot counts towards READY only if its SMP ran
the full seven cycles. At most one LSEL is high at any instant, SMP_k is never
high without LSEL_k, CALEN and PADEN are never high together, and PRE is
never high with an SMP or with PADEN.

Requests
--------

BYP, TEST and CSEL are sampled at the edge into cycle 9 and taken into the
request register at the next boundary, and the slot after the following
boundary acts on them. A request that changes in cycles 0 to 8 therefore takes
effect at the second boundary after its edge, and one that changes in cycle 9
at the third, 11 to 21 us after the edge. The bench judges every slot against
the request levels seen in the three slots before it. A level held through all
three must be in force, and a slot may act only on a level seen in them.

Every request edge is placed in each of the ten cycles of a slot, 1 ns after a
clock edge, in mid-cycle or 1 ns before the next edge: BYP and TEST rising and
falling, and CSEL while in test. Held requests rise in the spare's slot and
fall in a bypass or test slot. One-slot pulses rise in slot (c + 4) mod 9 for
cycle c, so that their falling edges land in refresh slots, the spare's
included. The run ends with a reset asserted in mid-slot. It covers 6.5 ms and
takes about 7 s.

Currents
--------

With READY high, every ibus must be within 5% of IREF, the limit of the
specification's function row. In bypass every ibus must be within 10%, as must
the pad current of the column in test. With the parameters fitted at the
typical corner a corrected column sits 1.4 to 2.6% above IREF at the bench's
bus levels (0.30 to 0.79 V), most of it from the output resistance, so a 1%
band first set here failed every bus.

The model first recomputed its currents on a change of its control vector but
read the decoded control nets, which Icarus updates after that recomputation,
so its currents lagged a control change until its next time step. The model
now waits on the decoded nets. The bench still reads the currents a quarter
cycle after each clock edge, and runs the model at a 100 ns step, short
against the droop, because the default 10 ns step made the run take 60 s.

PADEN through a column change
-----------------------------

When CSEL changes in test, LSEL of the old column falls at the edge into cycle
9 and LSEL of the new one rises at the boundary, as between refresh slots.
PADEN stays high through that cycle 9, so the pad is connected to LINE with no
column on it for 1 us. The bench accepts this. If the pad must never see LINE
without a column, PADEN has to fall with LSEL in cycle 9.

Reset test
----------

The reset test (seq_reset) holds CLK low and the other inputs idle, starts
RST_N at 1 in one instance and at x in a second, drops both at 100 ns and
checks the 31 outputs of each 1 ns later. It runs on the synthesised netlist
with the kit's cell models and on the RTL compiled with SYNTHESIS defined, so
that neither run sees the RTL's 1 ps reset delay. Its figure is the number of
unknown output bits summed over both runs. The test fails if the netlist is
missing or older than the RTL.

Results
-------

The first three figures are from signoff sim at the typical corner, with the
5% current band and the fitted parameters. The others are from the sequencer
bench run in Icarus on copies of the RTL with one change each, with the first
1% band and the placeholder parameters of the first model:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Run
     - Figure
   * - seq_bench
     - failures = 0
   * - seq_reset
     - unknown_outputs = 0
   * - planted fault ready_kept_in_test (READY held through test)
     - failures = 1994
   * - READY held through bypass
     - failures = 10872
   * - READY after eight refresh slots
     - failures = 410
   * - SMP falling one cycle early (six cycles)
     - failures = 3460
   * - SMP rising with LSEL at the boundary
     - failures = 7893
   * - LSEL kept high through cycle 9
     - failures = 2404
   * - the spare's slot repeated in place of the wrap to column 0
     - failures = 650
   * - BYPC set one slot before the bypass slot
     - failures = 900
   * - test column moved at cycle 9 in place of the boundary
     - failures = 12
   * - settling wait one slot short
     - failures = 202
