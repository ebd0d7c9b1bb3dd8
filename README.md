# buslinesink

buslinesink is an eight-column bias array for the column buses of a low-power
image sensor, on IHP SG13G2 (sg13_lv MOS and cap_cmim, 1.08 to 1.32 V, 0 to
70 C, 1 MHz clock). Each column sinks 100 nA from its bus through a cascoded
NMOS in weak to moderate inversion. The sink gate sits behind a 2.2 pF coupling
capacitor that holds a per-column offset, found by auto-zeroing the column
against one 100 nA reference in its own 10 us slot. This is the sampled-capacitor
form of floating-gate mismatch trim in a subthreshold mirror. It cancels
threshold and I0 mismatch at the calibration current. The main figure is the
column-to-column current spread after correction.

```
                 VB, VCAS
 IREF --> bls_ref --------------+------------------------+
             | ICAL             |                        |
             |           bls_sinkarray              bls_tmux
             |           8 x bls_column    OUT[7:0]  bus, line and keeper gates --> BUS[7:0]
             +--------------------------------------> LINE --> ICAL or PAD
 CLK RST_N TEST BYP CSEL --> bls_sequencer --> SMP BYPC LSEL CALEN PADEN READY
```

During slot k the column leaves its bus for the calibration line, its gate is
tied to its drain, and the column settles as a diode carrying ICAL, a copy of the
reference. When SMP_k opens the gate voltage stays on Cc. A single keeper, a
cascoded copy of VB, holds BUS_k while its column is away, so every bus is
biased at every instant.

## Blocks

| cell | form | file |
|---|---|---|
| bls_ref | xschem schematic | xschem/bls_ref.sch |
| bls_column | xschem schematic | xschem/bls_column.sch |
| bls_tmux | xschem schematic, typed out by xschem/gen_tmux.tcl | xschem/bls_tmux.sch |
| bls_pixel | xschem schematic (bench load and test vehicle) | xschem/bls_pixel.sch |
| bls_sinkarray | SPICE, typed out by spice/gen_sinkarray.tcl | spice/bls_sinkarray.spice |
| buslinesink | SPICE | spice/buslinesink.spice |
| bls_sequencer | SystemVerilog | rtl/bls_sequencer.sv |

Ports, slot timing and budgets follow the architecture. The design choices and
the review of the plan are in doc/design_review.rst, and each design failure met
on the way has a note in doc/notes/.

## Results

The figures in the table come from one `signoff run signoff/buslinesink.toml` in a clean
clone, on the schematic netlists with estimated wire loads (no layout exists
yet). Worst is over the corners that each row names, and over the eight
fixed-seed mismatch samples where the row has them.

| row | limit | worst | where |
|---|---|---|---|
| column current error after the first round (function_typical, function) | at most 5% | 1.37% typical, 1.88% all corners | slow |
| corrected column sigma, all eight buses (sigma_corrected) | at most 1.5% | 0.70% | fast, sample 8 |
| uncorrected over corrected sigma (sigma_ratio) | at least 5 | 5.84 | typical, sample 5 |
| drift over a 100 us hold at 70 C (hold_drift) | at most 1% | 0.17% | slow, bus 0.3 V |
| current change, bus 0.3 to 0.8 V (bus_range) | at most 2% | 0.90% | slow |
| sink current settling in 10 us (settling) | at most 0.5% | 0.017% | typical |
| test pad against normal mode (test_pad) | at most 1% | 0.091% | slow |
| start-up time (startup) | at most 50 us | 47.5 us | slow |
| total supply power (power) | at most 2.5 uW | 2.20 uW (1.42 analog, 0.78 sequencer) | typical |
| corrected sigma, stretch | at most 0.7% | 0.70%, missed | fast, sample 8 |
| bus voltage settling in 10 us (own row) | at most 0.5% | 0.0032% | typical |
| operating point from the zero-current state (own row) | at most 1% | 0.0001% | fast |
| served-column kick after a slot boundary (own row) | at most 0.1% | 3.4%, missed | slow |

The power row adds two parts over the second refresh round. The analog blocks
run on transistors with the sequencer in d_cosim (analog_uw, schematic). The
sequencer's own power comes from the kit's typical Liberty in OpenSTA, with the
switching activity of its gate-level netlist simulated in Icarus over the same
window (logic_uw). That Liberty figure counts the clock energy of each
flip-flop about twice and is pessimistic: over the first round it is 0.83 uW
against 0.49 uW from a transistor-level run of the kit's cell netlists, which
takes 30 to 50 CPU-minutes and is kept out of CI (see the design note "Power
bench stopped on the standard-cell sequencer"). The served-column kick is open: every
served column moves by the same amount for a few microseconds after SMP closes,
which leaves the spread alone but not the level. The spare column, the
unit-device mirrors and the start-up margin of the revised architecture, the
model, the sequencer's own bench and flow, the drawn sink array and the planted
faults are not built yet. Everything unmet or unbuilt stands in
signoff/pending with its reason.

## Bench run times

User CPU time of one `signoff sim signoff/buslinesink.toml BENCH --corner
typical --samples 0` for each bench, the benches run one after another on this
project's 8-core machine. A simulation uses one thread.

| bench | runs | CPU time |
|---|---|---|
| array | 1 | 102 s |
| startup | 1 | 34 s |
| hold | 2 (bus at 0.3 and 0.8 V) | 41 s |
| busrange | 1 | 13 s |
| settle | 1 | 19 s |
| testpad | 1 (two transients inside) | 98 s |
| power | 1 analog transient, a gate-level Icarus run and OpenSTA | 94 s |

The mismatch rows add eight array runs at each corner, so a whole `signoff run`
makes 27 array runs, and the power bench one more analog run of the same
length. A whole `.ci/run` in a clean clone took 9 min 47 s of wall time.

## Use

```
make sim     # array bench at the typical corner, figures printed
make test    # pytest, then signoff run on each configuration in signoff/
```

`make all` netlists the schematics, types out the generated files, compiles the
sequencer for d_cosim and synthesises it onto sg13g2_stdcell. CI runs
`.ci/run`, which installs what it uses and calls `make test`.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine, which
the project needs and does not contain. It runs the benches in benches/ at the
three corners of signoff/buslinesink.limits.toml (a copy of the locked limits)
and holds each figure to the specification. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which lists every row not met and every part not built yet.

## Tools

ngspice 45 (with d_cosim and Icarus), xschem, Icarus Verilog, Yosys, OpenSTA,
Tcl and Python 3 with numpy and pytest, on the IHP SG13G2 PDK under $PDK_ROOT. Every
package named in the specification was served.
