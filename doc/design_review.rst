Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second review of the plan and the specification
added three cases (S1 to S3). A review of the first circuit added R14 to R18,
a review of the change from a keeper to a spare column added R19 to R22, and
a review of the drawn circuit and of the regulated-cascode change added R24 to
R30, and drawing bls_ref, bls_tmux and bls_pixel added R31 to R36, each found
on the extracted layouts.
Each row gives the failing case found, its severity, the fix taken or the
reason for none, and the test or run that covers it. A part not built yet is
named as such, and stands in the pending list of the sign-off.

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
     - VCAS was first taken from an uncascoded copy of VB. With the regulated
       cascode VCAS is gone: the reference diode is the IREF node itself, so
       IREF always charges VB, and VDSR and VBB come from copies of VB. A
       start-up aid also lifts the reference's cascode gate.
     - startup bench at every corner (supply and IREF ramped, no initial
       conditions), and an operating point offered VB, VDSR, VBB and both
       cascode gates at 0 (row startup_operating_point)
   * - R2
     - Reset passed through the release synchroniser, so outputs stayed
       unknown for three edges, and with no clock a state such as SMP_2 high
       with LSEL_2 low put G_2 on its bus.
     - blocks a row
     - Asynchronous assertion, synchronous release, outputs at their reset
       values without a clock.
     - array bench starts in reset; seq_reset drops RST_N with CLK held low
       and counts unknown outputs 1 ns later, on the gate-level netlist and on
       the RTL without its simulation-only delay
   * - R3
     - A BYP edge inside a slot joined VB to G, OUT, LINE and ICAL, or left a
       column off its bus for the whole bypass; a BYP fall in mid-slot counted
       a slot that stored nothing.
     - wrong measurement
     - BYP and TEST act only at slot boundaries, refresh restarts at column 0,
       READY returns after nine complete slots (eight columns and the spare).
     - seq_bench places BYP and TEST edges in each of the ten cycles and
       checks the slot order, the SMP and LSEL windows and BYPC; the planted
       fault ready_kept_in_test
   * - R4
     - TEST froze every offset with READY high. A 1 ms dwell at 70 C droops a
       gate by about 4 mV, so corrected pad readings leave the 1% band while a
       bypass-only bench passes.
     - wrong measurement
     - READY drops in TEST and every column is refreshed on exit; the pad is
       read in bypass and in corrected mode.
     - testpad bench, bypass and corrected mode, each pad reading 3 us after
       its normal reading; seq_bench checks that READY drops in TEST and
       bypass and returns after nine refresh slots; the model's hold record
       gives the corrected-mode dwell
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
     - A ninth column, the spare, takes BUS_k during slot k (R14). The
       keeper of the first circuit is gone.
     - array bench figure bus_excursion_mv over the judged round, all eight
       buses
   * - R7
     - The model had no term for the bus level, which adds about 0.8 pp at
       250 MOhm between calibration (OUT at VG) and use.
     - blocks a row
     - The model carries an R_out term, fitted in its block run from the
       column current at two bus levels.
     - model bench, agree_pp at the bench's own bus levels (0.69 V against a
       calibration level of 0.36 V at typical)
   * - R8
     - Each refresh kicked VB and so every served column, and the VB pole
       slowed calibration settling.
     - degrades margin
     - ICAL parked on a replica diode, VB decoupled by 3 pF. A common kick of
       the served columns when SMP closes remains (R18).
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
     - noise bench at every corner (column 0 in its calibration slot, G
       against VB from 1 kHz), row held_noise:
       0.100 to 0.105% rms per refresh (whole sign-off run of commit 4093d56,
       extracted array), an estimate
   * - R13
     - Per-column window means hid the droop-by-age spread seen by a
       column-parallel readout.
     - wrong measurement
     - Sigma is taken across columns at common instants, one in the middle
       of each slot of the second round, worst printed.
     - pytest case with a linear droop by age, which gives 0.1 x sqrt(6) =
       0.245% over eight buses aged 5 to 75 us
   * - R14
     - The keeper, an uncorrected VB mirror, set the corrected sigma: the
       corrected columns spread 0.02 to 0.07% while the keeper sat 1.2% below
       them, and another draw of eight samples took the ratio to 4.57.
     - blocks a row
     - A ninth bls_column, the spare, is gated onto BUS_k during slot k and
       refreshed in a ninth slot of its own, so a round takes 90 us and no
       bus carries an uncorrected current.
     - array bench over the locked samples at every corner, and one more draw
       of eight samples at typical (seed 20261225, signoff sim of commit bcec608 outside CI, extracted
       array): sigma_corr_pct 0.12 to 0.26%, sigma_ratio 8.4 to 19.9
   * - R15
     - With every gate on VB the columns carried 90.5 nA at typical, 55.5 nA
       at slow and 129 nA at fast, because the reference was 1 um wide and
       the sinks 0.2 um.
     - degrades margin
     - Every NMOS of bls_ref that mirrors the sink is built from its unit
       device (0.2 um by 4 um) in series and parallel.
     - array bench figure byp_mean_err_pct, row bypass_level at every corner
       (at most 5%): 0.26% at slow, 0.33% at typical, 0.12% at fast (whole
       sign-off run of commit 4093d56, extracted array)
   * - R16
     - Start-up took 47.5 us at slow and 50.95 us at slow process, 1.08 V and
       70 C, against 50 us.
     - blocks a row
     - A start-up aid on a capacitor to VDD lifts VB and the reference's
       cascode gate during the supply ramp, and a detector on VBB turns it
       off. Once off it leaks 1.1 pA at fast (row startup_aid_leak, at most
       10 pA).
     - startup bench, rows startup_margin (40 us at every corner) and
       startup_slow_hot (slow process, 1.08 V, 70 C): 19.0 to 25.2 us at the
       corners and 23.9 us at the crossing (whole sign-off run of commit
       4093d56)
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
     - power bench at typical, row power: 2.42 uW on the regulated-cascode
       circuit (1.64 uW analog on transistors with the array extracted,
       0.78 uW sequencer from Liberty, whole sign-off run of commit 4093d56)
   * - R18
     - When SMP closes, OUT_k, which left its bus near 0.7 V, brings about
       2 fC onto G_k and through Cc onto VB, so every served column moves
       together and recovers in a few microseconds.
     - degrades margin
     - LINE and OUT_k are preset on the replica column PARK in cycle 0, and
       PRE falls as SMP rises with a break-before-make in the column (R29).
       The held columns now move by at most 0.07%; the row stays open for the
       bus of the column in its slot (R25, R30).
     - array bench figure settle_excursion_pct over the whole slot, row
       refresh_kick, pending: 0.21% at slow, 1.11% at typical, 2.43% at fast
       (whole sign-off run of commit 4093d56, extracted array)
   * - R19
     - OUTS carries about 21 fF and, parked near 0.65 V, would bring 5 to
       6 fC onto LINE in slot 8, about three times a column's kick, on all
       eight buses at once.
     - degrades margin
     - Between its slots OUTS parks on a unit diode fed by a copy current that
       runs only while every LSEL is low, so it waits near the calibration
       level.
     - array bench figure settle_excursion_pct, worst over the nine slots
   * - R20
     - Growing the VB capacitor to meet 0.1% takes 36 pF at typical and about
       100 pF at slow, and the slower VB pole breaks start-up.
     - degrades margin
     - VB keeps about 3 pF. The kick stays pending (R18).
     - row refresh_kick, pending with its figure
   * - R21
     - Even where the cells converge, they cost 13 to 34 CPU-seconds per
       simulated microsecond, so the judged round alone would take 30 to 50
       CPU-minutes of CI.
     - blocks a row
     - As R17. The power bench takes about the CPU time of one array run.
     - power bench run time in the README
   * - R22
     - At a handover the BUS_k ammeter carries the charge that OUTS exchanges
       with the bus, about 6 fC, which a 100 ns reading shows as tens of
       percent, while leaving bus k out would leave the spare unjudged.
     - wrong measurement
     - Bus k is judged from 200 ns after any handover edge on it, and the
       handover is printed as a bus-voltage step (handover_step_mv).
     - pytest cases with a handover spike and a slow kick in both orders, and
       a spike 400 ns after a handover that does count
   * - R23
     - The model, fitted to a settled refresh, was compared at the middle of
       each slot of the second round, where most columns still carry the
       correction of their first refresh, made while later columns were in
       bypass. With mismatch the gap reached 0.80 pp (typical, sample 4, bus 7
       in slot 0).
     - wrong measurement
     - The model bench compares in the third round. The array bench keeps the
       second round that the specification names for sigma.
     - model bench, agree_pp 0.095 pp without mismatch and 0.10 to 0.34 pp
       over the samples; design note "First-round corrections in the judged
       round"
   * - R24
     - The sinks ran at an inversion coefficient near 5 with 122 to 147 mV on
       their drains, below saturation, and the plain cascode let the drain move
       about 10 mV over the bus range. The bus range was 2.70% at typical,
       2.01% and 3.32% at the two hot crossings at 1.08 V, and the function
       error 4.29% at fast.
     - degrades margin
     - Every column has a regulated cascode. A booster (NMOS pair on ND and
       VDSR, PMOS mirror, 10 nA tail from VBB) drives the cascode gate, so the
       sink drain sits at VDSR plus the booster's offset in calibration and in
       use. The offset is cancelled by calibration because it is the same in
       both states.
     - busrange bench, rows bus_range (slow), bus_range_typical,
       bus_range_fast, bus_range_slow_hot and bus_range_fast_low: 0.016 to
       0.078% (whole sign-off run of commit 4093d56, extracted array)
   * - R25
     - Every served column dipped about 0.3% as SMP_k opened at cycle 8 and
       stayed low through cycle 9, outside the 2 us that the kick figure
       judged, because OUT_k coupled into the shared VCAS (0.25 pF).
     - degrades margin
     - VCAS is gone. Each cascode gate is local to its column, and VDSR only
       feeds booster gates. The kick figure judges the whole slot from 200 ns
       after any handover on the bus, against the level of the column that
       holds the bus.
     - array bench, row refresh_kick (open, 1.11% at typical, on the bus of
       the column in its slot), the figure vdsr_move_uv (18 to 28 uV without
       mismatch); pytest cases with a late dip in both orders and with a
       spare at another level
   * - R26
     - The drawn array put 19 fF of another column's sink drain and up to
       3.2 fF of other G nodes on a held G.
     - degrades margin
     - Every G line runs between VB and VSS lines in the redrawn array.
     - crosstalk bench of the sink array (row crosstalk, at most 0.0077%),
       and the coupling capacitors of the extracted netlist (0.29 fF G to G,
       0.02 fF between other nets of two columns, design note "Coupling
       between the columns' sink drains")
   * - R27
     - A clone under a folder whose path holds a space stopped at once in
       make with "test: too many arguments".
     - wrong measurement
     - Every path in the make rules is quoted, so make all builds there.
       Sign-off splits the project path at a space, so every make target that
       runs it stops first with a message that names the space, and the README
       says so.
     - make all and make sim in a clone under "/tmp/space test", recorded in
       the design note "Project path with a space"
   * - R28
     - PARK's own copy current cannot hold a parked spare as well as its
       diode, so both drains lose regulation and the spare lands on its next
       bus with 7 to 8 fC.
     - degrades margin
     - Whenever the spare is parked, PRE and CALEN are high, so ICAL feeds the
       spare through the preset gate and PARK keeps its own copy current.
       CALEN is low only in test.
     - array bench, refresh_kick and handover_step_mv over the whole slot,
       slot 8 included; seq_bench checks the PRE and CALEN windows
   * - R29
     - The preset leaves the gap between PARK and each G_k, about 0.6 fC in
       the worst column-sample, against 0.3 fC for the 0.1% row.
     - degrades margin
     - PARK is three strings of six sink units, nine times the column's
       area, for 1 mV of sigma. PRE falls and SMP rises on the same edge, and
       the column's long SMP inverter closes the sample switch 3 to 6 ns after
       the preset gate opens. VB is decoupled by 6 pF.
     - array bench over the locked samples at every corner, refresh_kick;
       PARK within 0.04 to 0.35 mV of VB with the spare parked and 0.12 to
       1.5 mV with the spare away (operating points on the schematic)
   * - R30
     - At cycle 9 OUT_k steps from the line to its bus, and the step couples
       onto the cascode gate and the sink drain, about 1% of the column's
       current 200 ns later with a 5 nA booster.
     - degrades margin
     - The cascode is 0.3 by 0.5 um for a small Cgd, the booster pair on ND
       is 2 by 2 um for a fast drain node, and the tail runs at 10 nA. A
       3.5 fF gate capacitor on CG holds the booster loop's phase margin above
       60 degrees.
     - array bench, refresh_kick over the whole slot (the returning column
       is 0.55 to 1.20% off 260 ns after its handover at typical, open);
       booster bench, row booster_phase_margin (66.3 to 69.0 deg)
   * - R31
     - In the first drawing of the mux the PRE and ICAL port lines ran side
       by side, 2.5 fF apart. PRE falls at cycle 1 of every slot as SMP_k
       closes, which put about 3 fC on ICAL and LINE. With the extracted mux
       in the whole circuit the served-column excursion at typical rose from
       1.11% to 1.87%.
     - degrades margin
     - The mux was redrawn so that no control line crosses ICAL, which runs
       between VSS lines. No switching net couples more than 0.05 fF onto
       ICAL, LINE or PARK in the extracted mux.
     - array bench, refresh_kick; the extracted mux's couplings (design note
       "Couplings of the mux onto ICAL and the buses")
   * - R32
     - The OUTS strap crossed every OUT and BUS line, 0.34 fF onto each bus.
       OUTS swings by about 0.3 V at each spare handover, so every held bus
       took about 0.1 fC, which the 100 ns averages of the array bench read
       as 0.5 to 1% of the column current.
     - wrong measurement
     - OUTS runs on Metal4 above the OUT lines and every bus climbs over a VSS
       line. 0.08 to 0.095 fF is left, of which about 0.07 fF lies between
       the contacts of the spare gate itself. A readout that samples the bus
       voltage sees 0.1 fC on 1 pF as 0.1 uV, but the row judges the current.
     - array bench, refresh_kick (1.14% at typical after the change)
   * - R33
     - The calibration copy sets the mean of every corrected bus. On the
       extracted reference at typical, 30 mismatch samples give ICAL a sigma
       of 2.86% against the reference, and up to 7.07%. The drains of the
       reference diode and the copy differ by 5.3 mV (sigma) through the two
       boosters' offsets, and each is built from eight 0.2 by 4 um units.
     - degrades margin
     - None in this change. The column-to-column spread does not depend on
       the copy, and the function rows are judged without mismatch. More
       units in the reference and the copy, and a larger booster pair, would
       cut it at the cost of area.
     - ref_copy bench with 30 samples, outside sign-off; bus means in the
       array bench's mismatch samples (datasheet)
   * - R34
     - The pixel's reset level on the bus is 0.69 V at typical, 0.50 V at
       slow and 0.89 V at fast (follower bench, extracted pixel). At fast the
       bus sits 90 mV above the 0.8 V top of the range that the bus-range
       rows judge, and at slow it reaches 0.3 V after about 0.27 V of
       photodiode swing.
     - degrades margin
     - None. The pixel is a test vehicle, and its levels follow its supply
       and threshold. No bench runs the column with its bus above 0.8 V.
     - follower bench, row follower_gain (signoff/bls_pixel.toml)
   * - R35
     - The start-up aid bench read its leakage from device probes, which do
       not exist once the extracted netlist renumbers the devices.
     - wrong measurement
     - Replicas of the kick devices and the detector are biased from the
       reference's operating point (design note "Device probes lost once the
       reference was extracted").
     - startup_aid bench, row startup_aid_leak
   * - R36
     - With the extracted mux the model fit stopped on the spare's output
       resistance, because the drift of the held current over the whole hold,
       carried past its end, took out as much as the 0.15 V bus step gave.
     - wrong measurement
     - The drift across the step comes from the last 20 us of the hold
       (design note "Output resistance of the spare in the model's block
       run").
     - model bench, row model_agreement; pytest of the fit
   * - S1
     - Sigma over the serving columns leaves out the bus held by the keeper,
       which has only mirror accuracy. One bus 4.5% off among eight gives a
       sample deviation of 1.6%.
     - blocks a row
     - sigma_corr_pct is taken over all eight bus currents, whichever column
       or the spare serves each, so no bus is left out.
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
