buslinesink datasheet
=====================

buslinesink biases the eight column buses of a low-power image sensor with
100 nA each, on IHP SG13G2 (sg13_lv MOS and cap_cmim, 1.08 to 1.32 V, 0 to
70 C, 1 MHz clock). Each column sinks its bus current through an NMOS pair in
moderate inversion under a regulated cascode. The sink gate sits behind a
2.2 pF coupling capacitor Cc that holds a per-column offset, which the column
finds by auto-zeroing against one reference current in a slot of its own. A
small amplifier in each column, the booster, holds the sink's drain at one
shared level VDSR in calibration and in use, so the sink sees the same drain
voltage whatever its bus does. A ninth column of the same design, the spare,
takes the bus of the column in its slot, so every bus carries a corrected
current at every instant. The spare is refreshed in a ninth slot, and every
offset is renewed once per 90 us round.

Block diagram
-------------

::

                 VB, VDSR, VBB
  IREF --> bls_ref --------------+-------------------------+
              | ICAL             |                         |
              |           bls_sinkarray               bls_tmux
              |           9 x bls_column   OUT[7:0]   bus, line and spare gates,
              |           (8 and the spare) OUTS       replica column PARK     --> BUS[7:0]
              +---------------------------------------> LINE --> ICAL or PAD
  CLK RST_N TEST BYP CSEL --> bls_sequencer --> SMP[8:0] BYPC[8:0] LSEL[8:0] CALEN PADEN PRE READY

bls_ref turns IREF into the gate level VB, the sink drain level VDSR and the
booster bias VBB, and copies IREF into ICAL for calibration. Its reference
diode is a column in its calibration state, with the same regulated cascode.
bls_sinkarray holds the nine columns. bls_tmux routes each column's drain
OUT_k to its bus, or to the calibration line LINE in its slot, where the spare
takes the bus. It also holds PARK, a replica column of nine times the sink's
area on a copy current of its own, on which the spare parks and to which LINE
is preset. bls_sequencer is the slot counter and mode logic on
sg13g2_stdcell.

In its slot a column leaves its bus for LINE, SMP_k ties its gate to its drain
through its cascode, and the column settles as a diode carrying ICAL. When
SMP_k opens, Cc keeps the gate voltage against VB. This cancels the threshold
and current-factor mismatch of the sink at the calibration current. The
booster's own offset moves the sink's drain by a few millivolts per column, and
calibration cancels it too, because it is the same in both states.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IREF
     - current in
     - reference current, 100 nA into the pin (the model covers 30 to 300 nA)
   * - BUS0 to BUS7
     - analog
     - column buses, each sunk with the corrected current, 0.3 to 0.8 V
   * - PAD
     - analog
     - test pad, carries the current of the column selected in test mode
   * - CLK
     - digital in
     - 1 MHz clock
   * - RST_N
     - digital in
     - asynchronous reset, active low, released on the clock
   * - BYP
     - digital in
     - bypass request, asynchronous
   * - TEST
     - digital in
     - test request, asynchronous
   * - CSEL2 to CSEL0
     - digital in
     - column put on PAD in test mode
   * - READY
     - digital out
     - high once every column and the spare hold a fresh correction

The sequencer drives the analog blocks through SMP[8:0] (sample), BYPC[8:0]
(bypass), LSEL[8:0] (line select), CALEN (LINE to ICAL), PADEN (LINE to PAD)
and PRE (LINE to PARK). Index 8 is the spare. These nets stay inside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Process
     - VDD, temperature
     - Passives
   * - typical
     - tt
     - 1.20 V, 27 C
     - typical
   * - slow
     - ss
     - 1.08 V, 0 C
     - wcs
   * - fast
     - ff
     - 1.32 V, 70 C
     - bcs

Every figure below is taken at these three corners unless a row names fewer.
The crossings of the allowed ranges that the corners leave out are covered in
the document "Crossings outside the locked corners".

Slot timing
-----------

A slot is ten clock cycles, 10 us at 1 MHz. A round is nine slots, columns 0
to 7 and then the spare, so each offset is renewed every 90 us.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle of slot k
     - Action
   * - 0
     - LSEL_k rises at the slot boundary. Column k moves from BUS_k to LINE,
       and the spare leaves PARK for BUS_k (in slot 8 the spare goes to LINE
       and no bus changes). PRE is high, so LINE and OUT_k sit on PARK, which
       takes the charge that OUT_k brings from its bus.
   * - 1 to 7
     - PRE falls and SMP_k rises on the same clock edge. The sample switch
       closes 3 to 6 ns after the preset gate opens, because the column's SMP
       inverter is slow. Column k is a diode on ICAL, and its gate settles.
   * - 8
     - SMP_k opens at the start of the cycle. The gate voltage is held on Cc.
   * - 9
     - LSEL_k falls and PRE rises. Column k returns to BUS_k, and the spare
       parks on PARK, where ICAL feeds it through LINE.

CALEN is high in every mode except test. PRE is high in cycles 9 and 0 of
every slot, and in reset, in bypass and in the wait after reset, so the spare
is fed by ICAL whenever it is parked. PRE is low in test.

After RST_N is released, the sequencer waits 64 cycles with every column in
bypass, then refreshes columns 0 to 8 in turn. BYPC_k falls as column k's first
refresh slot opens. READY rises at the boundary after nine complete refresh
slots in a row. BYP, TEST and CSEL are sampled in cycle 9 and act at a slot
boundary, 11 to 21 us after the request edge. A reset is asserted without the
clock, and the outputs take their reset values at once (every column in
bypass, every column's line gate open, CALEN and PRE high).

Operating modes
---------------

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Mode
     - Entered by
     - Behaviour
   * - normal
     - RST_N high, BYP and TEST low
     - Columns are refreshed in turn. Every bus carries its corrected current,
       served by the spare while its own column is in its slot. READY is high
       after the first complete round.
   * - bypass
     - BYP high
     - Every gate is tied to VB, so every bus carries a plain mirror of IREF
       (mean within 0.33% of IREF at every corner without mismatch). READY is low. On exit the
       refresh starts again at column 0, and READY returns after nine slots.
   * - test
     - TEST high, CSEL selects a column
     - The selected column is put on PAD through LINE, and the spare serves
       its bus. The other columns hold their corrections without refresh, so
       READY is low, and every column is refreshed on exit. A change of CSEL
       moves the pad at a slot boundary, with a 1 us break in cycle 9 in which
       PADEN is high and no column is on LINE.

A held offset droops once the refresh stops. At typical the model of the
array puts the mean bus current 2.7% lower after 1 ms of test mode (`make
model-hold`, below). A corrected-mode pad reading should be taken within
100 us of entering test mode. Over such a hold the hold bench gives a drift of
0.279% at worst (fast process, 1.08 V, 70 C, document "Crossings outside the
locked corners"), against the 1% of the hold row. That bench holds one column
with the other columns in bypass, whereas test mode holds every column.

Results
-------

The figures come from `.ci/run` in a clean clone of commit 4d980f0 (the whole
`signoff run` of every configuration, 26.5 minutes on eight cores), whose
circuits, layouts and benches the documented commit keeps, and the CI run of
commit f8e7ac3 gave the same figures. bls_ref, bls_sinkarray, bls_tmux and
bls_pixel are all simulated from their extracted layouts, so each figure below
is labelled extracted. Figures labelled model
come from the real-number model with its parameters fitted in the same run.
Where a row has mismatch samples, the range over the eight fixed-seed samples
is given beside the nominal run, which has no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 16 13 13 13 11

   * - Figure (row)
     - Limit
     - typical
     - slow
     - fast
     - Source
   * - Column current error after the first round, nominal (function)
     - at most 5%
     - 0.22%
     - 0.12%
     - 0.31%
     - extracted
   * - Column current error after the first round, eight samples
     - 
     - 0.38 to 6.82%
     - 0.39 to 7.49%
     - 0.40 to 5.75%
     - extracted
   * - Corrected sigma, eight samples (sigma_corrected)
     - at most 1.5%, stretch 0.7%
     - 0.098 to 0.142%
     - 0.108 to 0.166%
     - 0.100 to 0.159%
     - extracted
   * - Bypass sigma, eight samples
     - 
     - 2.47 to 4.71%
     - 2.75 to 5.20%
     - 2.22 to 4.31%
     - extracted
   * - Bypass over corrected sigma (sigma_ratio)
     - at least 5
     - 25.3 to 40.6
     - 25.2 to 37.9
     - 20.0 to 31.2
     - extracted
   * - Mean bypass current against IREF, nominal (bypass_level)
     - at most 5%
     - 0.33%
     - 0.26%
     - 0.12%
     - extracted
   * - Drift over a 100 us hold at 70 C, bus at 0.3 and 0.8 V, one column
       held with the others in bypass (hold_drift)
     - at most 1%
     - 
     - 0.055%
     - 0.17%
     - extracted
   * - Current change, bus 0.3 to 0.8 V, held droop included (bus_range
       and own rows)
     - at most 2%
     - 0.018%
     - 0.017%
     - 0.076%
     - extracted
   * - Sink current settling in 10 us (settling)
     - at most 0.5%
     - 0.023%
     - 0.014%
     - 0.021%
     - extracted
   * - Bus voltage settling in 10 us (bus_settling)
     - at most 0.5%
     - 0.0032%
     - 0.0013%
     - 0.0032%
     - extracted
   * - Test pad against normal mode (test_pad)
     - at most 1%
     - 0.012%
     - 0.014%
     - 0.010%
     - extracted
   * - Start-up time, bench conditions below (startup, startup_margin)
     - at most 50 us, own 40 us
     - 24.5 us
     - 26.7 us
     - 22.1 us
     - extracted
   * - Total supply power (power)
     - at most 2.5 uW
     - 2.42 uW
     - 
     - 
     - extracted and Liberty
   * - Held noise per refresh, estimate (held_noise)
     - at most 0.2%
     - 0.103%
     - 0.106%
     - 0.105%
     - extracted, .noise
   * - Calibration loop phase margin
     - at least 60 deg
     - 95.6 deg
     - 95.1 deg
     - 95.8 deg
     - extracted
   * - Booster loop phase margin, in use and in calibration
     - at least 60 deg
     - 67.3 deg
     - 69.0 deg
     - 66.3 deg
     - schematic column
   * - Served-column excursion over the slot, nominal (refresh_kick)
     - at most 0.1%, missed
     - 1.14%
     - 0.63%
     - 2.52%
     - extracted
   * - Served-column excursion over the slot, eight samples
     - 
     - 0.93 to 1.36%
     - 0.66 to 0.90%
     - 2.09 to 3.14%
     - extracted
   * - VDSR swing within a slot, nominal
     - printed, budget 0.05 mV
     - 20.0 uV
     - 17.2 uV
     - 32.3 uV
     - extracted
   * - VDSR swing within a slot, eight samples
     - 
     - 37 to 261 uV
     - 36 to 249 uV
     - 40 to 311 uV
     - extracted
   * - Handover step on a bus, nominal
     - printed
     - 8.1 mV
     - 1.5 mV
     - 14.8 mV
     - extracted
   * - Model against transistors (model_agreement)
     - at most 0.3 pp
     - 0.142 pp
     - 
     - 
     - model and extracted
   * - Sigma at 300 nA without recalibration, eight samples
     - stretch, at most 5%
     - 0.48 to 0.94%
     - 
     - 
     - model

The bypass and the corrected currents follow IREF through bls_ref's reference
diode and calibration copy, whose own mismatch (two strings of four unit sinks
each, about 2.9% sigma in the copy ratio on the extracted reference) moves
every bus alike. The corrected spread stays at 0.166% at worst, and the mean of
the eight buses lies within 7.3% of IREF in every sample (slow, sample 3),
which also sets the worst column error of the samples (design review, R33). The VDSR swing and the handover step have no row.
The swing exceeds the 0.05 mV of the plan's budget in the mismatch samples,
and the design note "Returning column and its drain wiring" covers the
excursion.

Sigma is the sample standard deviation of the eight bus currents at one
instant, whichever column or the spare serves each bus, as a share of the
reference. It is taken at the middle of each of the nine slots of the second
round, and the worst instant is reported. The bypass sigma is taken the same
way before the first refresh.

The busrange bench steps the bus of one held column to 0.3, 0.55 and 0.8 V in
that order and reads the current at the end of each 5 us step, 6 to 16 us
after the column returns from its slot. The held current still falls quickly
then (hold plot below), and that fall offsets part of the rise with bus level,
so the bench's figures carry the droop and understate the column's sensitivity
to its bus. The output resistance that the model bench fits at typical, 8.7 to
9.2 GOhm at 100 nA with the held current's drift left out (Model, below), gives
0.054 to 0.057% over the 0.5 V range, three times the bench's 0.018%. The
model bench runs at typical only, so slow and fast have the bench's figures
alone. The 2% row is met by a wide margin on either figure.

The start-up bench ramps the supply and IREF together from zero over 10 us,
with every control at its reset level and PAD to ground through 1 MOhm. The
start-up time runs from the start of the ramp until VB, VDSR and VBB stay
within 1% of their values at 150 us. A pad held at a bias during power-up
slows start-up. No bench of the project runs that case, so the start-up
figures hold for a pad left on a high resistance, as in the bench.

.. image:: plot_sigma_corners.png

.. image:: plot_bus_currents.png

.. image:: plot_hold_droop.png

.. image:: plot_bus_range.png

The plots are written by doc/plots.py (`make plots`) from the run folders of
the same sign-off run. The bus currents are those of the typical run over the
second round, each averaged over 100 ns. A reading is left out only where its
average overlaps a handover of its own bus, from 20 ns before the edge to
200 ns after it. The buses sit below the reference by the offset of the
calibration copy (I_cal is 0.9986 of IREF in the model fit at typical), and
each falls between its refreshes by the droop of its held gate. The model's
fitted droop of -2.3 uV/us puts that fall at about 0.23% over a 90 us round at
typical, an upper figure, since the fit counts any common drift of VB and VDSR
as droop (Records on the model). The bus level moves the current little,
because the regulated cascode holds the sink drain at VDSR whether OUT sits at
the gate level in calibration or at the pixel's reset level (0.69 V) in use.
From the fitted output resistance, that reset level against V_cal (352 mV)
adds about 0.04%. At the handovers the 100 ns averages reach about 1% from the
reference. Those readings are the refresh kick on the bus of the column in its
slot, beyond the 200 ns that the plot leaves out, and the displacement charge
that every held bus takes at the handovers of the other buses (Refresh kick,
below).
The hold plot follows one corrected column through 100 us without refresh at
70 C, with the other columns in bypass. The bus-range plot gives the column
current at the three levels of the busrange bench, at each corner and at the
two crossings that run hot, with the held droop in it.

Sampled noise
~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the noise held on Cc at each
refresh is an estimate from a .noise run of column 0 in its calibration slot
(G against VB, 1 kHz to 1 GHz) through the sink's gm/ID. It is 0.103% rms per
refresh at typical, 0.106% at slow and 0.105% at fast. That is of the order
of the corrected sigma of the mismatch samples (0.098 to 0.166%), and it adds
to the spread, because each column draws its own noise at each refresh. The
transient runs carry no device noise, so the sigma figures above leave it out.

Inversion level of the sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gmid bench (benches/gmid.sp) takes the sink pair, two 0.2u/4u units in
series, and reads gm/ID from a DC sweep of its gate at 0.3 V of drain voltage.
The slope factor comes from gm/ID at 1 nA, and the inversion coefficient IC at
100 nA from the EKV form gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)). The drain
sensitivity is the change of the 100 nA current per millivolt of drain voltage
at 0.2 V, near VDSR. The figures are from `signoff sim signoff/buslinesink.toml
gmid` at each corner, since sign-off's whole run leaves out a bench that no row
uses.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - gm/ID at 100 nA
     - Slope factor n
     - IC at 100 nA
     - Drain sensitivity
   * - typical
     - 11.3 /V
     - 1.25
     - 4.8
     - 0.030% per mV
   * - slow
     - 11.9 /V
     - 1.25
     - 5.3
     - 0.023% per mV
   * - fast
     - 10.1 /V
     - 1.25
     - 4.4
     - 0.053% per mV

IC of 4 to 5 puts the sink in moderate inversion, not weak inversion. The sink
was kept at 0.2 by 8 um for two reasons. Its gate sits 93 to 215 mV above VDSR
(the cascode's room in calibration, where OUT sits at the gate level), which a
wider sink in weak inversion would cut below the 50 mV budget at the fast
corner. And a higher gm/ID makes every gate disturbance and the sampled noise
count more in the current. The long, narrow units were chosen for matching, and
calibration removes the threshold mismatch at the calibration current.

Regulated cascode
~~~~~~~~~~~~~~~~~

The booster of each column is an NMOS pair (2 by 2 um) with ND on the output
side and VDSR on the diode side of a PMOS mirror (0.3 by 1 um), on a 10 nA tail
from VBB. It drives the cascode gate CG, which carries a 3.5 fF gate capacitor
(NMOS 0.6 by 0.5 um) for phase margin. The cascode is 0.3 by 0.5 um, so that a
bus step couples little onto CG. VDSR comes from a source follower on VB in
bls_ref and sits 93 mV (fast) to 215 mV (slow) under VB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - VDSR
     - 192 mV
     - 216 mV
     - 175 mV
   * - sink drain in use (bus 0.6 V) against the reference's
     - 0.25 mV
     - 0.24 mV
     - 0.23 mV
   * - booster loop gain at DC, in use
     - 29.7 dB
     - 31.9 dB
     - 27.0 dB
   * - booster loop unity gain, in use
     - 3.2 MHz
     - 3.0 MHz
     - 3.4 MHz
   * - booster loop phase margin, in use and in calibration
     - 67.3 and 67.7 deg
     - 68.9 and 68.9 deg
     - 66.3 and 70.3 deg

The loop gain stays under the 40 dB of the plan's budget, because the lv
devices' Early voltage at 5 nA per side limits the pair. The figures that the
gain serves are met with it. The drain moves by well under a millivolt over the
bus range. The busrange bench reads at most 0.08% at every corner and
crossing, with the held droop offsetting part of the change, and the fitted
output resistance gives 0.054 to 0.057% at typical (Results).
The booster bench opens the loop of a schematic column at CG by double
injection, with OUT on a 1 pF bus with a pixel in use and on a 30 fF line fed
by ICAL in calibration.

Refresh kick
~~~~~~~~~~~~

The refresh_kick row judges every bus over the whole slot, from 200 ns after
any handover on that bus, against the level of the column that holds the bus
at a slot middle. Two events on the bus of the column in its slot exceed the
0.1% of the row, which stays open. In cycle 0 the spare arrives from PARK,
near the gate level, and its OUT net dips the bus by a few millivolts, which
the pixel follower restores with a time constant near 0.33 us. At cycle 9 the
column returns from the line, and its cascode gate must move from its
calibration level to its level in use while charging 11 to 39 fF of drain
wiring from the bus. The design notes "Spare arrival on its bus" and
"Returning column and its drain wiring" give the measurements and the
attempts.

The held columns read up to 0.6% at typical and slow at the handover edges of
cycle 9 and of the slot boundary, against 0.07% with the mux from its
schematic. Their gates do not move. Each held bus takes 0.01 to 0.07 fC of
displacement charge at such an edge, through the 0.08 to 0.095 fF that is left
between OUTS and each bus in the drawn mux, and the bench's 100 ns average
reads that as a current. On a 1 pF bus the same charge is below 0.1 uV (design
note "Couplings of the mux onto ICAL and the buses"). A readout that samples
the buses from 1.00 to 8.95 us after a slot boundary sees every served current
within 0.1% of its value at the middle of the slot at every corner. The window
is printed by doc/plots.py from the nominal array runs of the same sign-off run
(0.85 to 8.95 us at typical, 0.30 to 8.95 us at slow, 1.00 to 8.95 us at fast,
every block extracted).

Power
~~~~~

The total supply power at typical is 2.42 uW. The analog blocks take 1.65 uW
on transistors over the second round, with the sequencer in d_cosim, and the
sequencer takes 0.78 uW from the kit's typical Liberty with the switching
activity of its gate-level netlist. The Liberty figure is pessimistic against
a transistor-level run of the kit cells (0.49 uW against 0.83 uW for the first
round of an earlier eight-column sequencer). Of the analog supply current, the
boosters take about 100 nA (ten at 10 nA and two at about 5 nA), VDSR and VBB
30 nA, and PARK's copy 125 nA (a quarter-current copy into a 1:4 mirror).

Layout
~~~~~~

Every analog block is drawn by a script of its own on the kit's PCells, and
each has a configuration of its own in which sign-off checks DRC, LVS,
extraction, the LEF abstract that Magic writes from the GDS, the block's area
goal and one row on the block alone at the three corners. All four end in
SIGNOFF PASS in the CI run of the documented commit. The whole-circuit
benches simulate the four extracted netlists together, with 20 fF on each of
VB, VDSR and VBB for the routes between the blocks, which are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 12 42

   * - Block
     - Size, um
     - Area, um2
     - Goal, um2
     - Own row: typical, slow, fast (extracted)
   * - bls_sinkarray
     - 363.0 by 42.2
     - 15,311
     - 16,500
     - pedestal on G 9.7, 14.7, 12.3 uV (at most 90 uV); crosstalk onto a
       held gate 0.0071, 0.0077, 0.0063% (at most 0.01%)
   * - bls_ref
     - 96.1 by 65.2
     - 6,266
     - 6,500
     - calibration copy 0.109, 0.055, 0.293% (at most 1%)
   * - bls_tmux
     - 58.3 by 62.8
     - 3,661
     - 4,500
     - leakage onto LINE in test mode at 70 C 3.7, 2.7, 6.8 pA (at most
       100 pA)
   * - bls_pixel
     - 2.4 by 4.5
     - 10.7
     - 25
     - follower gain 0.739, 0.758, 0.728 (at least 0.64)

The three blocks of the IP cover 25,238 um2 of drawn layout, and with the
sequencer's routed core from the flow (111.8 by 109.6 um, 12,250 um2) the IP
takes 37,488 um2, or 0.037 mm2, before the routes between the blocks. The
pixel is a bench load and test vehicle, and is not part of the IP.

The sink array places the nine columns' sinks in a common-centroid row about
its centre with dummies at both ends, each booster beside its own cascode
under its capacitor, and every held gate, sink drain and the VDSR rail between
VSS lines.

.. image:: bls_sinkarray_layout.png

bls_ref places every device under the VB and VDSR capacitors, whose Metal5
bottom plates are on VSS and screen the wiring from the top plates. The
reference diode and the calibration copy come from one array of 0.2 by 4 um
units in four rows, each reading dummy, reference, copy, copy, reference,
dummy, so both are common-centroid in x, and the PMOS mirror pair is stacked
with a shared gate between dummies. No switching net couples onto VB or VDSR
in the extracted layout. VB carries 61 fF of wiring and VDSR 22 fF, mostly to
VSS.

.. image:: bls_ref_layout.png

bls_tmux holds the nine slices in three device bands, with every port on its
bottom edge except VB, VDSR and VBB. LINE is one short strap over the line
gates, the preset gate and the ICAL and PAD gates, 11 fF of wiring against the
30 fF of the budget. PARK's 18 units and the copy's 8 units share one row in
a common-centroid order with a dummy at each end, and the copy's five 4 by 20 um
PMOS sit side by side with the diode in the middle. ICAL and PARK run between
VSS lines, every bus climbs on Metal4 over a VSS line, and OUTS runs on
Metal4 above the OUT lines. No switching net couples more than 0.05 fF onto
ICAL, LINE or PARK, and OUTS couples at most 0.095 fF onto a bus.

.. image:: bls_tmux_layout.png

bls_pixel shares one diffusion between the follower and the select device,
with the reset PMOS in its own n-well above them, so the photodiode node is
one short Metal1 strip with 0.41 fF of wiring.

.. image:: bls_pixel_layout.png

Model
-----

The real-number model (model/buslinesink_model.sv) computes the current of
column k, held since its sample at t_k, as

::

   I_k = I_cal exp((alpha dVB + p + d (t - t_k)) / (n UT)) (1 + (V_bus - V_cal) / (R_out I_cal))

with I_cal the copy of the reference at the sample, dVB the shift of VB since
then, and R_out scaled as I_fit / I_cal from its fitted value. In bypass a
column mirrors the reference with its own ratio. The model is driven by the
RTL sequencer, and routes each bus to its column or to the spare as the mux
does.

The model bench fits the parameters at the corner from one block run of the
drawn array with bls_ref and bls_tmux: the output resistance from two bus
levels in bypass, n from a 5% reference step in bypass, the pedestal p and the
droop d from the held currents after a second refresh round, alpha from a step
of the reference to 300 nA with every column held, and I_cal and V_cal from
the calibration slots. It then runs the whole circuit once on transistors for
three rounds and the model on the same slot timing and bus levels, and
compares the two at the middle of every slot of the third round.

Parameters fitted at typical without mismatch, and the comparison (model
bench in the same sign-off run, every block extracted):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter or figure
     - Value
   * - slope factor n, columns and spare
     - 3.45 to 3.46 (against VB, regulated column in bypass)
   * - coupling ratio alpha
     - 0.795 to 0.814
   * - pedestal p
     - 34 to 135 uV
   * - droop rate d
     - -2.29 to -2.36 uV/us
   * - output resistance R_out at 100 nA
     - 8.7 to 9.2 GOhm
   * - bypass mirror ratio
     - 0.9963 to 0.9965
   * - I_cal against IREF
     - 0.9986
   * - V_cal
     - 352 mV
   * - slope of VB against ln(IREF), as n_ref
     - 3.67
   * - agree_pp, worst column, model against transistors
     - 0.142 pp (limit 0.3 pp)
   * - sigma at 300 nA without recalibration (sigma_300n_pct)
     - 0.46% without mismatch, 0.48 to 0.94% over eight samples (stretch limit 5%)

.. image:: plot_model_agreement.png

The comparison is made in the third round, where every column carries a
correction made with the others held, as in the block run. In the second
round most columns still carry their first correction, made while later
columns were in bypass, and with mismatch those corrections differ from the
settled ones by up to 0.8 pp (design note "First-round corrections in the
judged round"). Over the eight fixed-seed samples at typical the worst gap in
the third round is 0.121 to 0.218 pp, and the corrected sigma of the third
round is 0.036 to 0.046%, against 0.098 to 0.142% in the judged second round.
The row holds the model to the transistors at typical without mismatch.

Records on the model
~~~~~~~~~~~~~~~~~~~~

Records too long for CI run on the model with the parameters fitted at
typical (model/typical.params, written by `make model-params`), with every bus
at 0.6 V. `make model-sweep` steps the reference from a refresh at 100 nA to
each level, and reads the buses at once and after two rounds. `make
model-hold` holds every column in test mode for 10 ms, then leaves test mode.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - IREF
     - Mean error, unrefreshed
     - Sigma, unrefreshed
     - Mean error, refreshed
     - Sigma, refreshed
   * - 30 nA
     - +19.0%
     - 0.774%
     - -0.12%
     - 0.030%
   * - 50 nA
     - +10.5%
     - 0.426%
     - -0.12%
     - 0.030%
   * - 100 nA
     - -0.12%
     - 0.030%
     - -0.12%
     - 0.030%
   * - 200 nA
     - -9.72%
     - 0.301%
     - -0.12%
     - 0.030%
   * - 300 nA
     - -14.9%
     - 0.462%
     - -0.12%
     - 0.030%

The records were run on the parameters that `make model-params` fitted from
the model bench of the final circuit at typical. Without a refresh the spread
grows as the reference moves from 100 nA, and the mean follows the ratio of
the reference's slope to the coupled gate step (alpha n_ref / n, 0.855 at
typical), so the buses carry IREF to the power 0.855. The unrefreshed spread at
100 nA is the droop by age over a round. After a refresh every level is
corrected again, since the model keeps p and d in volts and scales R_out with
the current. In the hold record the mean bus current falls by 2.7% in the
first ms at typical, by 23.0% over 10 ms, and the spread grows to 0.19%. A full
round after leaving test mode restores the corrected currents.

The fitted droop (-2.29 to -2.36 uV/us at typical) is about twice that of the
plain-cascode circuit, and it predicts 0.26% per 100 us at 27 C, more than the
hold bench on transistors gives at 70 C at the slow and fast corners (0.055 to
0.17%). The fit takes d from the held currents of the block run, so any common
drift of VB or VDSR in that run counts as droop. The difference was not
resolved. The hold row is judged on the transistors and is met, and a
corrected-mode pad reading should still be taken within 100 us of entering
test mode.

Verification of the sequencer
-----------------------------

seq_bench runs the sequencer with the model in Icarus and counts failed
checks: slot order, SMP inside its LSEL window, one LSEL at a time, CALEN and
PADEN against LSEL, PRE in cycles 9 and 0 and never with an SMP or PADEN,
READY after nine complete slots, BYP and TEST edges in each
of the ten cycles of a slot, READY dropping in bypass and test, CSEL changes in
test, and every bus current within the specification's 5% once READY is high
(10% in bypass). seq_reset holds CLK low, drops RST_N and counts unknown
outputs 1 ns later, on the gate-level netlist with the kit's cell models and
on the RTL without its simulation-only reset delay. The flow takes the
sequencer through the kit's OpenROAD flow on sg13g2_stdcell at its slow and
fast Liberty with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (row)
     - Limit
     - Value
   * - failed checks of seq_bench (sequencer_bench)
     - 0
     - 0
   * - unknown outputs after reset (sequencer_reset)
     - 0
     - 0
   * - worst setup slack, slow and fast (flow_setup)
     - at least 0 ns
     - 9.64 ns (slow)
   * - worst hold slack, slow and fast (flow_hold)
     - at least 0 ns
     - 0.068 ns (fast)
   * - derate applied in the flow's timing (flow_derate)
     - at least 5%
     - 5.00%
   * - routing violations (flow_violations)
     - 0
     - 0

The worst setup slack is the 10 ns bound on the asynchronous reset input, and
register paths have about 900 ns of slack. The design note "Sequencer through
the OpenROAD flow" gives the constraints.

Planted faults
--------------

Each fault is a patch that sign-off applies to a copy of the project, and the
row named must fail. A slip in a drawn block is patched into its schematic and
its layout alike, so that LVS still matches and the row, not LVS, catches it.
Before the mux was drawn, the first circuit fault was the bulk of a bus-gate
PMOS on VSS. In the drawn mux that slip would need an n-well of its own on
VSS, so it was replaced by a bus gate with its NMOS half left out.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Fault
     - Slip
     - Caught by
   * - bus_gate_nmos_missing
     - NMOS half of the bus gate of slice 0 left out, in the schematic and
       the drawn mux
     - bus_range
   * - spare_gate_wrong_slice
     - spare gate of slice 3 on the select of slice 2, in the schematic and
       the drawn mux
     - model_agreement
   * - booster_inputs_crossed
     - booster pair's gates crossed in column 0 of the drawn array
     - bus_range
   * - missing_vb_via4 (signoff/bls_sinkarray.toml)
     - VB via stack stopped at Metal4 in the drawn array
     - LVS
   * - ready_kept_in_test
     - READY kept high through test mode
     - sequencer_bench

Growth to 64 columns
--------------------

A 64-column array keeps the column, the slot and the spare scheme, and shares
one reference ladder among groups of columns. With one spare and one line per
group of eight, each group keeps the 90 us renewal of this array, and the
groups refresh in parallel from one sequencer with a group select, so the
renewal does not grow with the column count. The reference ladder gives each
group its own VB and ICAL from a common IREF through unit-device mirrors, which
keeps the kick of one group's refresh off the VB of the others. The
group-to-group spread is then set by the ladder's mirrors, a few per cent
uncorrected, and needs a second calibration level that trims each group's ICAL
against one master copy in a slot of its own. None of this section has been
simulated.
