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
       (mean within 3.9% of IREF at every corner). READY is low. On exit the
       refresh starts again at column 0, and READY returns after nine slots.
   * - test
     - TEST high, CSEL selects a column
     - The selected column is put on PAD through LINE, and the spare serves
       its bus. The other columns hold their corrections without refresh, so
       READY is low, and every column is refreshed on exit. A change of CSEL
       moves the pad at a slot boundary, with a 1 us break in cycle 9 in which
       PADEN is high and no column is on LINE.

A held offset droops once the refresh stops. At typical the model of the
array puts the mean bus current 1.27% lower after 1 ms of test mode (`make
model-hold`, below). The droop of a gate is faster at 70 C, so a
corrected-mode pad reading should be taken within 100 us of entering test
mode, where the hold row keeps the drift under 1% (0.16% at worst, fast and
70 C).

Results
-------

The figures come from the CI run of commit 97af5b7 (`.ci/run` in a clean clone,
`signoff run signoff/buslinesink.toml`), and the run of commit 0145299 gave
the same figures. The sink array is simulated from its
extracted layout, and bls_ref, bls_tmux and bls_pixel from their schematics
with estimated wire loads, so each figure below is labelled extracted array.
Figures labelled model come from the real-number model with its parameters
fitted in the same run. Worst is over the corners that each row names, and
over the eight fixed-seed mismatch samples where the row has them.

.. list-table::
   :header-rows: 1
   :widths: 34 16 13 13 13 11

   * - Figure (row)
     - Limit
     - typical
     - slow
     - fast
     - Source
   * - Column current error after the first round (function)
     - at most 5%
     - 2.06%
     - 0.30%
     - 4.29%
     - extracted array
   * - Corrected sigma, eight samples (sigma_corrected)
     - at most 1.5%, stretch 0.7%
     - 0.16 to 0.46%
     - 0.10 to 0.35%
     - 0.20 to 0.54%
     - extracted array
   * - Bypass sigma, eight samples
     - 
     - 1.95 to 5.68%
     - 2.43 to 6.67%
     - 1.58 to 4.86%
     - extracted array
   * - Bypass over corrected sigma (sigma_ratio)
     - at least 5
     - 11.8 to 26.4
     - 
     - 
     - extracted array
   * - Mean bypass current against IREF (bypass_level)
     - at most 5%
     - 1.71%
     - 0.05%
     - 3.93%
     - extracted array
   * - Drift over a 100 us hold at 70 C, bus at 0.3 and 0.8 V (hold_drift)
     - at most 1%
     - 
     - 0.06%
     - 0.16%
     - extracted array
   * - Current change, bus 0.3 to 0.8 V (bus_range)
     - at most 2%
     - 
     - 1.54%
     - 
     - extracted array
   * - Sink current settling in 10 us (settling)
     - at most 0.5%
     - 0.050%
     - 0.023%
     - 0.093%
     - extracted array
   * - Test pad against normal mode (test_pad)
     - at most 1%
     - 0.066%
     - 0.14%
     - 0.12%
     - extracted array
   * - Start-up time (startup)
     - at most 50 us
     - 15.2 us
     - 15.9 us
     - 24.3 us
     - extracted array
   * - Total supply power (power)
     - at most 2.5 uW
     - 2.26 uW
     - 
     - 
     - extracted array and Liberty
   * - Held noise per refresh, estimate (held_noise)
     - at most 0.2%
     - 0.086%
     - 0.090%
     - 0.083%
     - extracted array, .noise
   * - Calibration loop phase margin
     - at least 60 deg
     - 98.1 deg
     - 97.8 deg
     - 98.3 deg
     - extracted array
   * - Served-column kick after a slot boundary (refresh_kick)
     - at most 0.1%, missed
     - 0.63%
     - 0.46%
     - 0.73%
     - extracted array
   * - Model against transistors (model_agreement)
     - at most 0.3 pp
     - 0.095 pp
     - 
     - 
     - model and extracted array
   * - Sigma at 300 nA without recalibration, eight samples
     - stretch, at most 5%
     - 0.32 to 1.01%
     - 
     - 
     - model

Sigma is the sample standard deviation of the eight bus currents at one
instant, whichever column or the spare serves each bus, as a share of the
reference. It is taken at the middle of each of the nine slots of the second
round, and the worst instant is reported. The bypass sigma is taken the same
way before the first refresh.

.. image:: plot_sigma_corners.png

.. image:: plot_bus_currents.png

.. image:: plot_hold_droop.png

.. image:: plot_bus_range.png

The plots are written by doc/plots.py (`make plots`) from the run folders of
the same CI run. The bus currents are those of the typical run over the second
round, each averaged over 100 ns, with readings next to a bus's own handover
left out. Every bus sits 1.7 to 2.6% above the reference at typical. That
offset is common to the columns and comes from the output resistance, because a
column is calibrated with its drain at its gate level (0.36 V at typical) and
serves a bus at the pixel's reset level (0.69 V). The hold plot follows one
corrected column through 100 us without refresh at 70 C, and the bus-range plot
gives the column current at three bus levels at the slow corner and at the two
crossings that run hot.

Sampled noise
~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the noise held on Cc at each
refresh is an estimate from a .noise run of column 0 in its calibration slot
(G against VB, 1 kHz to 1 GHz) through the sink's gm/ID. It is 0.086% rms per
refresh at typical, 0.090% at slow and 0.083% at fast. That is below the
corrected sigma of every mismatch sample, and it adds to the spread because
each column draws its own noise at each refresh.

Inversion level of the sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gmid bench (benches/gmid.sp) takes the sink pair, two 0.2u/4u units in
series, at 0.3 V of drain voltage and reads gm/ID from a DC sweep of its gate.
The slope factor comes from gm/ID at 1 nA, and the inversion coefficient IC at
100 nA from the EKV form gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)). The figures
are from `signoff sim signoff/buslinesink.toml gmid` of commit 97af5b7, since
sign-off's whole run leaves out a bench that no row uses.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - gm/ID at 100 nA
     - Slope factor n
     - IC at 100 nA
   * - typical
     - 11.3 /V
     - 1.25
     - 4.8
   * - slow
     - 11.9 /V
     - 1.25
     - 5.3
   * - fast
     - 10.1 /V
     - 1.25
     - 4.4

IC of 4 to 5 puts the sink in moderate inversion, not weak inversion. The
long, narrow units were chosen for matching, which costs gm/ID, and the
calibration removes the threshold mismatch at the calibration current.

Refresh kick
~~~~~~~~~~~~

When SMP_k closes at the start of cycle 1, the charge that OUT_k brings from
its bus onto LINE reaches VB through Cc, and every served column moves by the
same amount. The served-column excursion in the 2 us after a slot boundary is
0.63% at typical, 0.46% at slow and 0.73% at fast, against 0.1% in the
project's own row, which stays open (signoff/pending). The step leaves the
spread alone. A readout that samples the buses from 3.75 to 6.85 us after a
slot boundary (within cycles 3 to 6) sees every served current within 0.1% of
its value at the middle of the slot at every corner. The window is printed by
doc/plots.py from the array runs of the same CI run (3.35 to 7.60 us at
typical, 2.00 to 7.95 us at slow, 3.75 to 6.85 us at fast, extracted array).

Power and area
~~~~~~~~~~~~~~

The total supply power at typical is 2.26 uW. The analog blocks take 1.48 uW
on transistors over the second round, with the sequencer in d_cosim, and the
sequencer takes 0.78 uW from the kit's typical Liberty with the switching
activity of its gate-level netlist. The Liberty figure is
pessimistic against a transistor-level run of the kit cells (0.49 uW against
0.83 uW for the first round of an earlier eight-column sequencer).

The drawn array, bls_sinkarray, covers 15,311 um2 (363.0 by 42.2 um), the
area figure of sign-off's run of signoff/bls_sinkarray.toml, against a budget
of 16,500 um2.

.. image:: bls_sinkarray_layout.png

The rest of the IP is not drawn, so its area is an estimate from the devices.
bls_ref takes about 7,000 um2 (2,850 um2 of MIM for VB, VCAS and the start-up
aid, 1,900 um2 of transistors, and half as much again for wiring), and
bls_tmux about 3,000 um2 as a strip of nine slices along the array. The
sequencer's routed core from the flow is 111.8 by 109.6 um (12,250 um2 at 35%
utilisation, 4,407 um2 of cells). The whole IP is therefore about 37,600 um2,
or 0.038 mm2, of which the sequencer's core could lose half at a denser
placement.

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
bench in the same CI run, extracted array):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter or figure
     - Value
   * - slope factor n, columns and spare
     - 4.03 to 4.04 (against VB, cascoded column in bypass)
   * - coupling ratio alpha
     - 0.873 to 0.879
   * - pedestal p
     - 10 to 233 uV
   * - droop rate d
     - -0.92 to -1.36 uV/us
   * - output resistance R_out at 100 nA
     - 166 to 197 MOhm
   * - bypass mirror ratio
     - 0.9987
   * - I_cal against IREF
     - 0.9996
   * - V_cal
     - 362 mV
   * - slope of VB against ln(IREF), as n_ref
     - 4.80
   * - agree_pp, worst column, model against transistors
     - 0.095 pp (limit 0.3 pp)
   * - sigma at 300 nA without recalibration (sigma_300n_pct)
     - 0.23% without mismatch, 0.32 to 1.01% over eight samples (stretch limit 5%)

.. image:: plot_model_agreement.png

The comparison is made in the third round, where every column carries a
correction made with the others held, as in the block run. In the second
round most columns still carry their first correction, made while later
columns were in bypass, and with mismatch those corrections differ from the
settled ones by up to 0.8 pp (design note "First-round corrections in the
judged round"). Over the eight fixed-seed samples at typical the worst gap in
the third round is 0.10 to 0.34 pp. The row holds the model to the
transistors at typical without mismatch.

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
     - -3.76%
     - 0.296%
     - +1.39%
     - 0.046%
   * - 50 nA
     - -1.61%
     - 0.191%
     - +1.39%
     - 0.046%
   * - 100 nA
     - +1.39%
     - 0.046%
     - +1.39%
     - 0.046%
   * - 200 nA
     - +4.48%
     - 0.126%
     - +1.39%
     - 0.046%
   * - 300 nA
     - +6.33%
     - 0.223%
     - +1.39%
     - 0.046%

Without a refresh the spread grows as the reference moves from 100 nA, and the
mean follows the ratio of the reference's slope to the coupled gate step (alpha
n_ref / n, 1.04 at typical). The unrefreshed spread at 100 nA is the droop by
age over a round. After a refresh every level is corrected again, since the
model keeps p and d in volts and scales R_out with the current. In the hold
record the mean bus current falls by 1.27% in the first ms at typical, by 12.0%
over 10 ms, and the spread grows to 0.36%. A full round after leaving test mode
restores the corrected currents.

Verification of the sequencer
-----------------------------

seq_bench runs the sequencer with the model in Icarus and counts failed
checks: slot order, SMP inside its LSEL window, one LSEL at a time, CALEN and
PADEN against LSEL, READY after nine complete slots, BYP and TEST edges in each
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
     - 9.65 ns (slow)
   * - worst hold slack, slow and fast (flow_hold)
     - at least 0 ns
     - 0.076 ns (fast)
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
row named must fail.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Fault
     - Slip
     - Caught by
   * - tmux_bus_gate_bulk
     - bulk of a bus-gate PMOS on VSS
     - bus_range
   * - spare_gate_wrong_slice
     - spare gate of slice 3 on the select of slice 2
     - model_agreement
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
