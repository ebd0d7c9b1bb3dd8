Line preset over the sequencer's power budget
=============================================

PRE falls at the edge into cycle 1 of a refresh slot and rises at the edge into
cycle 9, and it also changes at a boundary into or out of test. No existing
gated clock had all of these edges. The first version put the PRE register on
the sample clock, opened that clock at the edge into cycle 9 and at a test
boundary as well, and moved CALEN, which now changes only at a boundary into or
out of test, from the select clock to the slot clock. The sequencer's power
rose from 0.778 uW to 0.828 uW, over its budget of 0.8 uW.

In the kit's typical Liberty, as OpenSTA reads it, a flip-flop costs about
5 nW for each clock pulse per slot, whether or not its output changes. The PRE
register took three pulses per slot and changes its data and output twice per
slot, 26 nW in all. The extra sample clock edge also reached the three group
gates and the sample registers of the group in refresh, about 20 nW, and the
new decode added about 10 nW. CALEN on the slot clock saved 5 nW.

Fix
---

Pulses that no register uses were removed from the clock tree, step by step:

.. list-table::
   :header-rows: 1
   :widths: 75 25

   * - Sequencer
     - logic_uw
   * - before PRE
     - 0.778
   * - PRE on the sample clock, CALEN on the slot clock
     - 0.828
   * - request first stage on a gate of its own off the select clock, so that it
       takes the edge into cycle 9 and no longer the boundary, whose sample went
       unused
     - 0.809
   * - sample group gates shut in cycles 8 and 9, so the sample registers skip
       the preset's edges
     - 0.800
   * - CALEN and PADEN on a gate off the select clock that opens only in test and
       in the slot before it
     - 0.787
   * - reset synchroniser on a gate off the slot clock that shuts once the core
       leaves reset, and the select gate taken from the top bit of the slot code,
       which is set in cycles 8 and 9 only
     - 0.777

The figures are the logic part of the power bench: the synthesised netlist in
Icarus over the second refresh round (157.5 to 247.5 us) and report_power with
the kit's typical Liberty. The combinational share moved by up to 6 nW between
equal expressions written in a different order, because abc maps them
differently. The sample group gates take the top bit of the slot code, which
changes twice per slot, and not a decode of cycles 0 and 7, which changes four
times and cost about 7 nW more in the three gates.

Results
-------

The netlist holds 249 cells, of which 53 are flip-flops and 13 are clock
gates. The flow gave setup slack 9.642 ns, hold slack 0.068 ns, derate 5.00%
and no route violations. The worst hold path is still between the two stages
of the reset synchroniser at the fast corner, now on its own gated clock.
