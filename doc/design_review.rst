Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second review of the plan and the specification
added three cases (S1 to S3). A review of the first circuit added R14 to R22.
Of those, R17 and R21 on the power bench are closed and listed below. The
others come with the spare column, the unit-device mirrors, the start-up margin
and the refresh-kick repair, which stand in the pending list. Each row gives
the failing case found, its severity, the fix taken or the reason for none,
and the test or run that covers it. A part not built yet is named as such, and stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With VCAS at 0 at power-up the reference cascode is off, IREF has no
       path and VB rises to the rail. A cascoded VCAS copy then carries only
       leakage and the operating point can land there.
     - blocks a row
     - VCAS comes from an uncascoded copy of VB (xmv1), so VB alone starts it.
     - startup bench at every corner (supply and IREF ramped, no initial
       conditions), and an operating point offered VCAS = 0, VB = 0.9 V
       (row startup_operating_point)
   * - R2
     - Reset passed through the release synchroniser, so outputs stayed
       unknown for three edges, and with no clock a state such as SMP_2 high
       with LSEL_2 low put G_2 on its bus.
     - blocks a row
     - Asynchronous assertion, synchronous release, outputs at their reset
       values without a clock.
     - array bench starts in reset; the Icarus reset test (seq_reset) is not
       built yet
   * - R3
     - A BYP edge inside a slot joined VB to G, OUT, LINE and ICAL, or left a
       column off its bus for the whole bypass; a BYP fall in mid-slot counted
       a slot that stored nothing.
     - wrong measurement
     - BYP and TEST act only at slot boundaries, refresh restarts at column 0,
       READY returns after eight complete slots.
     - seq_bench sweeping BYP and TEST edges over all ten cycles, not built yet
   * - R4
     - TEST froze every offset with READY high. A 1 ms dwell at 70 C droops a
       gate by about 4 mV, so corrected pad readings leave the 1% band while a
       bypass-only bench passes.
     - wrong measurement
     - READY drops in TEST and every column is refreshed on exit; the pad is
       read in bypass and in corrected mode.
     - testpad bench, bypass and corrected mode, each pad reading 3 us after
       its normal reading; the READY check in seq_bench is not built yet
   * - R5
     - Signed error figures fail a lone maximum by their sign (pad minus
       normal is negative everywhere, hold drift changes sign with the bus).
     - blocks a row
     - Every error figure is a magnitude and every worst is taken by
       magnitude. ICAL is parked on a replica diode.
     - pytest cases with unequal signed values in both orders
   * - R6
     - The bus of the column in its slot had no sink, so the follower charged
       it by about 90 mV and it missed the next slot.
     - wrong measurement
     - One keeper, a cascoded VB mirror, is gated onto BUS_k during slot k. A
       park path keeps its drain up between slots.
     - array bench figure bus_excursion_mv over the judged round, all eight
       buses
   * - R7
     - The model had no term for the bus level, which adds about 0.8 pp at
       250 MOhm between calibration (OUT at VG) and use.
     - blocks a row
     - The model carries an R_out term from the busrange block run.
     - the model and its bench are not built yet
   * - R8
     - Each refresh kicked VB and so every served column, and the VB pole
       slowed calibration settling.
     - degrades margin
     - ICAL parked on a replica diode, VB decoupled by 3 pF. The array bench
       (signoff run, schematic) still shows a common kick of the served columns when SMP closes, 1.2%
       at typical, 1.8% at fast and 3.4% at slow, against a 0.1% budget: the
       charge that OUT_k brings from its bus lands on G_k and couples to VB
       through Cc.
     - array bench figure settle_excursion_pct; row refresh_kick is pending
   * - R9
     - Sequencer power was understated; 26 to 44 flip-flops at 27 fJ a cycle
       take 0.8 to 1.35 uW.
     - blocks a row
     - Only the slot counter is clocked every cycle, three clock gates serve
       the rest.
     - power bench at typical: analog blocks on transistors, sequencer from
       the kit's Liberty with the activity of its gate-level netlist (R17)
   * - R10
     - A settling figure on the bus voltage measured photodiode leakage and
       hold droop, not settling.
     - wrong measurement
     - settle.error_pct judges the sink current at 10 us against 20 us. Bus
       settling is a figure of its own, with the photodiode driven from a
       bench source.
     - settle bench at every corner; error15_pct (reference instant at 15 us)
       is printed beside it
   * - R11
     - 4 pA per pF of hold leakage takes the whole hold row once the cap
       corner and the slope factor are counted.
     - blocks a row
     - Cc 2.2 pF (2.0 pF at the bcs corner), switches that see a negative
       gate-source voltage when off.
     - hold bench at slow and fast, 70 C, bus at 0.3 and 0.8 V
   * - R12
     - Sampled noise, about 2.8 kT/C, was left out of the sigma budget, and a
       noiseless transient cannot show it.
     - degrades margin
     - A .noise estimate of the held noise, reported beside sigma.
     - the noise bench is not built yet
   * - R13
     - Per-column window means hid the droop-by-age spread seen by a
       column-parallel readout.
     - wrong measurement
     - Sigma is taken across columns at common instants, one in the middle
       of each slot of the second round, worst printed.
     - pytest case with a linear droop by age giving 0.22%
   * - R17
     - The whole circuit with the sequencer on kit cells stopped with
       "Timestep too small" at a clock edge (68 us, about 20 CPU-minutes), so
       the power row had no figure.
     - blocks a row
     - The power bench is a command over the second refresh round: analog
       blocks on transistors with the sequencer in d_cosim, plus the
       sequencer's power from OpenSTA on the kit's typical Liberty with the
       VCD of its gate-level netlist in Icarus over the same window. The
       Liberty share was compared once with a transistor run of the cells
       (0.83 uW against 0.49 uW over the first round, pessimistic because
       report_power counts the flip-flops' clock energy about twice).
     - power bench at typical, row power
   * - R21
     - Even where the cells converge, they cost 13 to 34 CPU-seconds per
       simulated microsecond, so the judged round alone would take 30 to 50
       CPU-minutes of CI.
     - blocks a row
     - As R17. The power bench takes about the CPU time of one array run.
     - power bench run time in the README
   * - S1
     - Sigma over the serving columns leaves out the bus held by the keeper,
       which has only mirror accuracy. One bus 4.5% off among eight gives a
       sample deviation of 1.6%.
     - blocks a row
     - sigma_corr_pct is taken over all eight bus currents, keeper included,
       and the keeper and calibration copy are sized for matching (40 um2
       NMOS, 80 um2 PMOS). sigma_serving_pct is printed beside it.
     - array bench, mismatch samples at every corner
   * - S2
     - The settling row judges a sink current that stays constant while the
       bus still slews, so a slow bus passes.
     - wrong measurement
     - A row of the project's own holds the bus voltage 10 us after a pixel
       step from its real reset level to 0.35 V within 0.5% of its final
       value.
     - settle bench, row bus_settling at every corner
   * - S3
     - With every bus at 0.6 V the seven off line gates have no voltage
       across them, so the test-pad bench cannot see their leakage.
     - wrong measurement
     - The testpad bench runs with the other seven buses at 0.3 V and then at
       0.8 V and reports the worse error.
     - testpad bench at every corner
