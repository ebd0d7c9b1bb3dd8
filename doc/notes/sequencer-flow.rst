Sequencer through the OpenROAD flow
===================================

The sequencer is placed and routed by the kit's stock OpenROAD flow on
ihp-sg13g2, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of
sg13g2_stdcell as its two corners. The flow bench (tclsh flow/run.tcl) runs
the flow's make on flow/config.mk and flow/constraint.sdc, in the bench's run
folder or in build/flow, and then times the routed database in one OpenROAD
session with both corners, the flow's SPEF and the same SDC.

The flow takes the project's netlist (build/syn/bls_sequencer.v) and does not
synthesise the RTL itself. The platform lists sg13g2_lgcp_1 as dont_use, so
its own synthesis would build the clock gate model as a latch and an AND gate.
The project's synthesis keeps the model as a black box and maps it to the kit
cell. The netlist holds 249 cells, of which 53 are flip-flops and 13 are clock
gates.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - item
     - constraint
   * - clock, in[0]
     - 1000 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - on-chip variation
     - set_timing_derate -early 0.95 and -late 1.05, cells and nets, clock and data
   * - outputs, out[30:0]
     - 100 ns before the next edge (-max 100, -min 0), counted from the
       registers' mean clock arrival once the tree is built, 10 fF load
   * - reset and requests, in[6:1]
     - input delay 0, set_max_delay 10 -ignore_clock_latency, no hold or removal check
   * - inputs
     - driven by sg13g2_buf_4

Reset and requests have no relation to the clock. The reset asserts
asynchronously and is released through the two-flop synchroniser, and the
requests are sampled by their own first stage. Their bound of 10 ns keeps the
wires short, and the input delay of 0 only gives their paths a start.

Results
-------

Figures from `signoff sim signoff/buslinesink.toml flow --corner typical`:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - bench
   * - setup_slack_ns
     - 9.646
     - 9.855
     - 9.6459
   * - hold_slack_ns
     - 0.250
     - 0.076
     - 0.0764
   * - derate_pct
     -
     -
     - 5.00
   * - route_violations
     -
     -
     - 0

The worst setup slack is that of the reset's 10 ns bound at the slow corner.
Register paths have about 899 ns of slack to the outputs and about 998 ns to
the reset release. The worst hold slack is between the two stages of the
reset synchroniser at the fast corner, after the flow put in 5 hold buffers
with its margin of 0.05 ns. The routed block has 2,219 instances on a core of
111.8 by 109.6 um (die 147.2 um square). Of these, 1,861 are fillers and 55
are clock buffers, and the placed cells fill 46% of the core.

The run took 3 min 41 s on one thread, 3 min 22 s user and 12 s system CPU,
of which detailed routing alone took about 2 min. The detailed router's
violations fell from 99 to 0 in four iterations.

The derate is read back from the timer. Every arc of the clock network is
timed with the SDC's derates and again without them, and the ratio of the
summed increments is taken separately for cells and nets, early and late, at
each corner. The bench prints the smallest of the eight.

Names that the SPEF loses
-------------------------

The first routed run read back its SPEF with 55 warnings (STA-1648, STA-1650)
and left 8 clock drivers partly unannotated. The flow's own final report had
the same warnings. The tree builder names its buffers after the clock net, so
the buffers of in[0] were called clkbuf_0_in[0] and so on, with bare
brackets. write_spef escapes them, and read_spef then looks for an instance
named with the backslashes and finds none. Names that come escaped from the
netlist, such as column_group\[1\].select_group_gate_cell, read back
correctly. The flow now renames every instance with a bare bracket before its
final report (flow/names.tcl, as PRE_FINAL_REPORT_TCL), and the timing
session stops unless every driver with loads is annotated in full.

Derate below 5% by rounding
---------------------------

The first readback of the derate gave 4.69% for nets at the fast corner.
OpenSTA keeps arrivals as floats, and near the falling edge at 500 ns they
resolve about 0.06 ps, which is as much as a short net's whole delay. With
arrivals from the rising edge alone, every one of the eight ratios lies within
0.001 points of 5%, and some of them still fall below it. The readback
therefore takes the rising edge only and gives the derate to 0.01 points.

Asynchronous inputs left unconstrained
---------------------------------------

With set_max_delay and set_false_path -hold alone on the reset and the
requests, check_setup reported the six ports as missing an input delay and the
five first-stage flip-flops of the requests as unconstrained endpoints. An
input delay of 0 on the clock clears both, and the bound then counts from that
delay. The timing session stops if check_setup reports anything.

A picture folder outside the run
--------------------------------

The final report saves pictures of the layout, and the Qt behind them created
/tmp/runtime-root because XDG_RUNTIME_DIR was not set. The bench now
sets it to a folder of the run, so that the run folder is the only place the
flow writes.
