# buslinesink

buslinesink is an eight-column bias array for the column buses of a low-power
image sensor, on IHP SG13G2 (sg13_lv MOS and cap_cmim, 1.08 to 1.32 V, 0 to
70 C, 1 MHz clock). Each column sinks 100 nA from its bus through an NMOS in
weak to moderate inversion under a regulated cascode: a booster in the column
holds the sink's drain at one shared level VDSR, in calibration and in use. The
sink gate sits behind a 2.2 pF coupling capacitor that holds a per-column
offset, found by auto-zeroing the column against one 100 nA reference in its
own 10 us slot. This is the sampled-capacitor form of floating-gate mismatch
trim in a subthreshold mirror. It cancels threshold and I0 mismatch at the
calibration current. The main figure is the column-to-column current spread
after correction, over all eight buses.

```
                 VB, VDSR, VBB
 IREF --> bls_ref --------------+-------------------------+
             | ICAL             |                         |
             |           bls_sinkarray               bls_tmux
             |           9 x bls_column   OUT[7:0]   bus, line and spare gates,
             |           (8 and the spare) OUTS       replica column PARK     --> BUS[7:0]
             +---------------------------------------> LINE --> ICAL or PAD
 CLK RST_N TEST BYP CSEL --> bls_sequencer --> SMP[8:0] BYPC[8:0] LSEL[8:0] CALEN PADEN PRE READY
```

During slot k the column leaves its bus for the calibration line, its gate is
tied to its drain, and the column settles as a diode carrying ICAL, a copy of
the reference. When SMP_k opens the gate voltage stays on Cc. A ninth column of
the same design, the spare, serves BUS_k while column k is away, so every bus
carries a corrected current at every instant. The spare is refreshed in a ninth
slot of its own, in which every column serves its own bus. A round is therefore
nine slots, and each held offset is renewed every 90 us rather than the 80 us
of eight slots. No row names the renewal time, and the longest hold in a round
(83 us) stays inside the 100 us that the hold row judges. Between its slots the
spare parks on PARK, a replica column on a copy current of its own. PRE joins
LINE to PARK in the first and last cycle of every slot, so the charge that a
column brings from its bus goes to PARK rather than to its held gate, and ICAL
feeds the parked spare.

## Blocks

| cell | form | file |
|---|---|---|
| bls_ref | xschem schematic; layout drawn by layout/bls_ref.py | xschem/bls_ref.sch |
| bls_column | xschem schematic (its booster loop is opened for the booster bench by benches/gen_booster_open.tcl) | xschem/bls_column.sch |
| bls_tmux | xschem schematic, typed out by xschem/gen_tmux.tcl; layout drawn by layout/bls_tmux.py | xschem/bls_tmux.sch |
| bls_pixel | xschem schematic (bench load and test vehicle); layout drawn by layout/bls_pixel.py | xschem/bls_pixel.sch |
| bls_sinkarray | SPICE, typed out by spice/gen_sinkarray.tcl; layout drawn by layout/bls_sinkarray.py | spice/bls_sinkarray.spice |
| buslinesink | SPICE | spice/buslinesink.spice |
| bls_sequencer | SystemVerilog | rtl/bls_sequencer.sv |
| real-number model | SystemVerilog | model/buslinesink_model.sv |
| sequencer place and route | the kit's OpenROAD flow, one script | flow/run.tcl |

Each layout script draws its block from the kit's PCells in KLayout, and
layout/write_lef.tcl has Magic write the block's LEF abstract from the GDS.
GDS and LEF stay in build/.

The document "buslinesink datasheet" (doc/datasheet.rst) is the reference
manual: pins, slot timing, modes, results over the corners, the model and its
records. Ports, slot timing and budgets follow the architecture. The design
choices and the review of the plan are in the document "Design review", and
each design failure met on the way has a design note of its own, all under
doc/.

## Results

The figures in the tables come from `.ci/run` in a clean clone of commit
4d980f0, whose circuits, layouts and benches the documented commit keeps, and
`.ci/run` of commit f8e7ac3, which adds the documents, gave the same figures.
Every block (bls_ref, bls_sinkarray, bls_tmux and bls_pixel) is simulated
from its extracted layout. Figures of the model come from the real-number model
with its parameters fitted in the same run. Worst is over the corners that
each row names, and over the eight fixed-seed mismatch samples where the row
has them. The datasheet gives each figure at each corner.

| row | limit | worst | where |
|---|---|---|---|
| column current error after the first round (function_typical, function) | at most 5% | 0.22% typical, 0.31% all corners | fast |
| corrected column sigma, all eight buses (sigma_corrected) | at most 1.5% | 0.166% (0.142% typical) | slow, sample 7 |
| uncorrected over corrected sigma (sigma_ratio) | at least 5 | 25.3 | typical, sample 1 |
| drift over a 100 us hold at 70 C, one column held with the others in bypass (hold_drift) | at most 1% | 0.17% | fast, bus 0.3 V |
| current change, bus 0.3 to 0.8 V, held droop included (bus_range) | at most 2% | 0.017% | slow |
| sink current settling in 10 us (settling) | at most 0.5% | 0.023% | typical |
| test pad against normal mode (test_pad) | at most 1% | 0.014% | slow |
| start-up time, supply and IREF ramped over 10 us, PAD on 1 MOhm (startup) | at most 50 us | 26.7 us | slow |
| total supply power (power) | at most 2.5 uW | 2.42 uW (1.65 analog, 0.78 sequencer) | typical |
| model against transistors, worst column (model_agreement) | at most 0.3 pp | 0.142 pp | typical |
| sequencer bench, failed checks (sequencer_bench) | 0 | 0 | Icarus |
| unknown outputs after reset (sequencer_reset) | 0 | 0 | Icarus |
| setup slack of the routed sequencer (flow_setup) | at least 0 ns | 9.64 ns | slow Liberty |
| hold slack of the routed sequencer (flow_hold) | at least 0 ns | 0.068 ns | fast Liberty |
| derate in the flow's timing (flow_derate) | at least 5% | 5.00% | both |
| routing violations (flow_violations) | 0 | 0 | routed |
| corrected sigma, stretch | at most 0.7% | 0.166% | slow, sample 7 |
| sigma at 300 nA without recalibration, model, stretch | at most 5% | 0.94% | typical |

Rows of the project's own, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| bus range at typical and fast, held droop included (bus_range_typical, bus_range_fast) | at most 2% | 0.018%, 0.076% | typical, fast |
| bus range at slow process, 1.08 V and 70 C, held droop included (bus_range_slow_hot) | at most 2% | 0.030% | crossing |
| bus range at fast process, 1.08 V and 70 C, held droop included (bus_range_fast_low) | at most 2% | 0.058% | crossing |
| booster loop phase margin, in use and in calibration (booster_phase_margin) | at least 60 deg | 66.3 deg | fast, in use |
| calibration loop phase margin (calibration_phase_margin) | at least 60 deg | 95.1 deg | slow |
| bus voltage settling in 10 us (bus_settling) | at most 0.5% | 0.0032% | typical |
| operating point from the zero-current state (startup_operating_point) | at most 1% | 0.00029% | fast |
| start-up inside the locked row, same ramp (startup_margin, startup_slow_hot) | at most 40 us | 26.7 us, 28.0 us at slow process and 70 C | slow |
| start-up aid leak once off (startup_aid_leak) | at most 10 pA | 1.1 pA | fast |
| mean bypass current against the reference (bypass_level) | at most 5% | 0.33% | typical |
| ICAL against the reference (calibration_copy) | at most 1% | 0.24% | fast |
| sink drain in use and in the reference (sink_drain_level_use, _reference) | 170 to 260 mV | 194 to 219 mV | fast, slow |
| sink drain in use against the reference (sink_drain_match) | at most 0.5 mV | 0.25 mV | typical |
| VB over VDSR, the cascode's room in calibration (gate_over_vdsr) | at least 50 mV | 93 mV | fast |
| VDSR level (vdsr_level, vdsr_level_slow_hot) | at most 250 mV | 216 mV, 244 mV at slow process and 70 C | slow |
| ICAL change with LINE 0.35 V below VDD (ical_compliance) | at most 0.5% | 0.12% | fast |
| bls_ref supply current (reference_supply) | at most 350 nA | 344 nA | fast |
| held noise per refresh, estimate (held_noise) | at most 0.2% | 0.106% | slow |
| served-column excursion over the whole slot (refresh_kick) | at most 0.1% | 2.52%, missed | fast |

The bus-range figures come from one held column whose bus steps to 0.3, 0.55
and 0.8 V in that order, 6 to 16 us after the column returns from its slot.
Its held current still falls then, and that fall offsets part of the rise with
bus level, so the figures understate the column's sensitivity to its bus. The
output resistance that the model bench of the same run fits at typical with
the drift left out (8.7 to 9.2 GOhm, extracted) gives 0.054 to 0.057% over the
range, against the bench's 0.018% at typical. The start-up time runs from the
start of a 10 us ramp of the supply and IREF together, with every control at
its reset level and PAD to ground through 1 MOhm, until VB, VDSR and VBB stay
within 1% of their final values. A pad held at a bias during power-up slows
start-up, and no bench runs that case. The hold bench holds one column while
the others are in bypass, whereas test mode holds every column. Its worst
figure, 0.279%, is at fast process, 1.08 V and 70 C (document "Crossings
outside the locked corners").

All five planted faults are caught in the same runs: the NMOS half of the bus
gate of slice 0 left out of the mux (bus_range), the spare gate of slice 3 on
the select of slice 2 (model_agreement), both drawn in the schematic and the
layout alike, READY kept high through test mode (sequencer_bench), the booster
pair's gates crossed in column 0 of the drawn array (bus_range), and, in
signoff/bls_sinkarray.toml, the VB via stack stopped at Metal4 (LVS).

Each drawn block has a configuration of its own, and each ends in SIGNOFF PASS
with DRC, LVS, extraction, its LEF abstract, its area goal and its own row at
the three corners (extracted layouts, same CI run):

| block | size, um | area, um2 (goal) | own row | typical, slow, fast |
|---|---|---|---|---|
| bls_sinkarray | 363.0 by 42.2 | 15,311 (16,500) | pedestal on G, at most 90 uV; crosstalk onto a held gate, at most 0.01% | 9.7, 14.7, 12.3 uV; 0.0071, 0.0077, 0.0063% |
| bls_ref | 96.1 by 65.2 | 6,266 (6,500) | calibration copy against the reference, at most 1% | 0.109, 0.055, 0.293% |
| bls_tmux | 58.3 by 62.8 | 3,661 (4,500) | leakage onto LINE in test mode at 70 C, at most 100 pA | 3.7, 2.7, 6.8 pA |
| bls_pixel | 2.4 by 4.5 | 10.7 (25) | follower gain, at least 0.64 | 0.739, 0.758, 0.728 |

The IP's three drawn blocks take 25,238 um2, and with the sequencer's routed
core 37,488 um2 (0.037 mm2) before the routes between the blocks. The pixel is
a bench load and test vehicle, not part of the IP.

One more draw of eight mismatch samples at typical, with seed 20261225, which
the locked samples do not use, gave a corrected sigma of 0.063 to 0.259% and a
ratio of 24.8 to 38.3 (`signoff sim signoff/buslinesink.toml array --corner
typical --seed 20261225`, commit 4d980f0, every block extracted). In that draw
the mean of the buses lies up to 3.8% from IREF, because the calibration
copy's own mismatch moves every bus alike (design review, R33). The shortest benches also ran where the allowed ranges cross, and the
document "Crossings outside the locked corners" records each command and
figure.

The power row adds two parts over the second refresh round. The analog blocks
run on transistors with the sequencer in d_cosim (analog_uw). The sequencer's
own power comes from the kit's typical Liberty in OpenSTA, with the switching
activity of its gate-level netlist simulated in Icarus over the same window
(logic_uw). That Liberty figure counts the clock energy of each flip-flop about
twice and is pessimistic: over the first round of the eight-column sequencer
it was 0.83 uW against 0.49 uW from a transistor-level run of the kit's cell
netlists, which takes 30 to 50 CPU-minutes and is kept out of CI (see the
design note "Power bench stopped on the standard-cell sequencer").

The model bench fits the model at the corner from one block run of the drawn
array with bls_ref and bls_tmux, runs the whole circuit once on transistors
for three rounds, and compares the two at the middle of each slot of the third
round. Records too long for CI run on the model with the typical parameters
in model/typical.params: `make model-sweep` (the reference from 30 to 300 nA)
and `make model-hold` (10 ms in test mode), with their results in the
datasheet.

Three limits of the design stand out. The bus of the column in its slot is
disturbed twice per slot: when the spare arrives from PARK, near the gate
level, its OUT net dips the bus by a few millivolts, and when the column
returns at cycle 9 its cascode gate must move from its calibration level while
it charges 11 to 39 fF of drain wiring from the bus. The held buses also read
up to 0.6% from 0.01 to 0.07 fC of displacement charge that the drawn mux
passes at each handover edge. The refresh_kick row (0.1%) stays open at 1.14%
at typical and 2.52% at fast, and a readout is quiet from 1.00 to 8.95 us after
a slot boundary at every corner (design notes "Spare arrival on its bus",
"Returning column and its drain wiring" and "Couplings of the mux onto ICAL and
the buses"). The mean of the buses follows IREF through the calibration copy of
bls_ref, whose own mismatch moves every bus alike by up to 7.3% in the mismatch
samples, while the spread stays at 0.166% at worst. The corrected sigma of the
judged second round is set mostly by the first-round corrections, which are
made while later columns are still in bypass: over the eight samples at
typical it is 0.098 to 0.142% in the second round and 0.036 to 0.046% in the
third (design note "First-round corrections in the judged round"). Everything unmet or unbuilt stands in
signoff/pending with its reason.

## Layout

![bls_sinkarray](doc/bls_sinkarray_layout.png)

Each block is drawn by a script of its own in layout/, KLayout Python on the
kit's SG13_dev PCells with the drawing primitives of layout/sg13.py (`make
layout`, GDS and LEF in build/, never committed). In bls_sinkarray the nine
capacitors stand in one row in the order 6 4 2 0 S 1 3 5 7, and the eighteen
sink halves sit in one row at the array centre, mirrored about it, with a
dummy unit at each end. Each column's booster sits beside its cascode under
its own capacitor, and every held gate, sink drain and the VDSR rail run
between VSS lines. bls_ref places its devices under the VB and VDSR
capacitors, with the reference diode and the calibration copy in one
common-centroid array of unit devices. bls_tmux keeps LINE to one short strap
(11 fF), and its ICAL, PARK, OUTS and bus lines run between VSS lines. The
datasheet shows every layout. The pictures are written by layout/plot_layout.py
(`make layout-pictures`) from the GDS. The DRC and LVS failures met while
drawing each have a design note.

## Bench run times

User CPU time of one `signoff sim signoff/CONFIG.toml BENCH --corner typical
--samples 0` for each bench of commit 4d980f0, with every block extracted,
four benches at a time on this project's 8-core machine. A simulation uses one
thread. With `--corner typical` every row of a bench runs at typical, so a
bench whose rows name other conditions runs once for each. The sequencer's
commands were not timed again on this circuit, and their line gives the time
of the plain-cascode commit 0145299.

| bench | runs | CPU time |
|---|---|---|
| array | 1 | 169 s |
| power | 1 analog transient, a gate-level Icarus run and OpenSTA | 172 s |
| testpad | 1 (two transients inside) | 166 s |
| startup | 2 (27 C, and 70 C for startup_slow_hot) | 85 s |
| hold | 2 (bus at 0.3 and 0.8 V) | 110 s |
| busrange | 3 (as named, at 70 C and at 1.08 V for the crossing rows) | 125 s |
| settle | 1 | 58 s |
| noise | 1 | 27 s |
| loop | 1 | 9 s |
| booster | 1 (four AC runs) | 3 s |
| bypass_level | 2 (as named, and at 70 C for vdsr_level_slow_hot) | 6 s |
| startup_aid | 1 (two operating points) | 2 s |
| pedestal (signoff/bls_sinkarray.toml) | 1 | 14 s |
| crosstalk (signoff/bls_sinkarray.toml) | 1 | 8 s |
| ref_copy (signoff/bls_ref.toml) | 1 | 2 s |
| line_leak (signoff/bls_tmux.toml) | 1 (a DC sweep at 70 C) | 2 s |
| follower (signoff/bls_pixel.toml) | 1 | 1 s |
| model | 1 block run of 260 us, 1 array run of 342 us, the model in Icarus | 318 s |
| flow, seq_bench, seq_reset | the OpenROAD flow and one timing session; Icarus runs | 202 s, 9 s, 2 s (commit 0145299) |
| gmid | 2 DC sweeps (not in `signoff run`, no row uses it) | 1 s |

The extracted reference and mux make the array bench about 37% slower than
with their schematics (123 s). The mismatch rows add eight array runs at each
corner, so a whole `signoff run` makes 27 array runs, and the power bench one
more analog run of the same length. The stretch row at 300 nA adds eight
samples of the model bench. The whole `.ci/run` in a clean clone of commit
4d980f0, all five configurations with their faults, took 26 min 31 s of wall
time, and that of commit f8e7ac3 27 min 3 s, against the 30 minutes that CI
aims at.

## Use

```
make sim            # array bench at the typical corner, figures printed
make test           # pytest, then signoff run on each configuration in signoff/
make flow           # the sequencer through the OpenROAD flow, in build/flow
make model-params   # the model bench at typical, parameters into model/typical.params
make model-sweep    # reference from 30 to 300 nA on the model, build/model/sweep.txt
make model-hold     # 10 ms in test mode on the model, build/model/hold.txt
make plots          # datasheet plots from the last whole signoff run
```

`make sim` ends with exit 0 once the bench has printed its figures, and lists
the rows it missed. A bench that fails to run, or a row that cannot be judged,
fails it. `make all` netlists the schematics, types out the generated files,
draws the four blocks and writes their LEF abstracts, compiles the sequencer
for d_cosim and synthesises it onto sg13g2_stdcell. CI runs `.ci/run`, which installs what it uses and calls
`make test`.

The project builds in a folder whose path holds a space, but sign-off cannot
run there: it splits the project's path at the space, also through a quoted
include or a symlink. `make sim`, `make test`, `make signoff` and `make
model-params` therefore stop at once in such a clone with a message that names
the space, and `.ci/run` fails there at `make test`. Clone the project under a
path without spaces to sign it off. The limit stands in signoff/pending as a
tool row.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine, which
the project needs and does not contain. It runs the benches in benches/ at the
three corners of signoff/buslinesink.limits.toml (a copy of the locked limits)
and holds each figure to the specification, with every block simulated from
its extracted layout. signoff/bls_ref.toml, bls_tmux.toml, bls_pixel.toml and
bls_sinkarray.toml judge each drawn block alone: DRC, LVS, extraction, its LEF
abstract, its area goal and a row of its own at the three corners. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not met and every part not built yet.

## Tools

ngspice 45 (with d_cosim and Icarus), xschem, KLayout, Magic, Icarus Verilog, Yosys,
OpenSTA, the OpenROAD flow scripts under $FLOW_HOME, Tcl and Python 3 with
numpy, matplotlib and pytest, on the IHP SG13G2 PDK under $PDK_ROOT. Every
package named in the specification was served.
