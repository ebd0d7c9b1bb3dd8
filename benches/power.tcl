# command of bench power

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/command.tcl

set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]

# the kit has Liberty for the sequencer at the typical corner only
if {[need SIGNOFF_PROCESS] ne "tt" || [need SIGNOFF_VDD] != 1.2} {
    fail "the kit's typical Liberty (tt, 1.2 V) does not describe corner [need SIGNOFF_CORNER]"
}

set cells [kit_root]/libs.ref/sg13g2_stdcell
set sequencer $root/build/syn/bls_sequencer.v
foreach path [list $header $netlist $sequencer] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# analog blocks on transistors, sequencer through d_cosim
write_spiceinit $dir

set fixture [local_cosim [inline $root/benches/array_fixture.inc [subcircuits $netlist]] $dir]
write_text $dir/analog.sp [string map [list HEADER $header NETLIST $netlist FIXTURE $fixture] {buslinesink analog supply power over the second refresh round
.include HEADER
.include NETLIST
FIXTURE
.control
save i(vdd) v(vdd) v(lsel0)
tran 20n 250u uic
let half = 0.5 * v(vdd)[0]
meas tran round_start when v(lsel0)=$&half rise=2
meas tran round_end when v(lsel0)=$&half rise=3
meas tran supply_avg avg i(vdd) from=round_start to=round_end
let round_start_ns = 1e9 * round_start
let round_end_ns = 1e9 * round_end
let analog_uw = -1e6 * v(vdd)[0] * supply_avg
echo "round_start_ns = $&round_start_ns"
echo "round_end_ns = $&round_end_ns"
echo "analog_uw = $&analog_uw"
.endc
.end
}]

cd $dir
run $dir/analog.log ngspice -b $dir/analog.sp
check_cosim $dir/analog.log
set from_ns [figure $dir/analog.log round_start_ns]
set to_ns [figure $dir/analog.log round_end_ns]
set analog_uw [figure $dir/analog.log analog_uw]

# gate-level activity over the same round
run $dir/activity_build.log iverilog -g2012 -o $dir/activity.vvp \
    $root/benches/sequencer_activity.sv $sequencer \
    $cells/verilog/sg13g2_stdcell.v $cells/verilog/sg13g2_udp.v
run $dir/activity.log vvp -n $dir/activity.vvp \
    +from_ns=$from_ns +to_ns=$to_ns +vcd=$dir/activity.vcd

# the netlist must open the round where the d_cosim sequencer did
check_round $dir/activity.log $from_ns $to_ns

# sequencer power from the kit's Liberty
# inputs come from a kit buffer; each output drives about 1 fF of switch and
# inverter gates in a column, plus its route
write_text $dir/logic.tcl [string map [list LIBERTY $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        NETLIST $sequencer VCD $dir/activity.vcd] {read_liberty LIBERTY
read_verilog NETLIST
link_design bls_sequencer
create_clock -name clock -period 1000 [get_ports {in[0]}]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.005 [all_outputs]
read_vcd -scope sequencer_activity/dut VCD
report_activity_annotation
report_power
}]
run $dir/logic.log sta -no_init -no_splash -exit $dir/logic.tcl

set logic_uw [logic_uw $dir/logic.log]

puts [format "analog_uw = %.4f" $analog_uw]
puts [format "logic_uw = %.4f" $logic_uw]
puts [format "total_uw = %.4f" [expr {$analog_uw + $logic_uw}]]
