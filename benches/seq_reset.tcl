# command of bench seq_reset

set root [file dirname [file dirname [file normalize [info script]]]]

source $root/benches/command.tcl

# one run of the reset test, with both starting levels of RST_N
proc unknown_outputs {dir name sources defines} {
    run $dir/${name}_build.log iverilog -g2012 {*}$defines -s seq_reset -o $dir/$name.vvp {*}$sources
    run $dir/$name.log vvp -n $dir/$name.vvp
    set text [read_text $dir/$name.log]
    if {![regexp -line {^checked_bits = 62$} $text]} {
        fail "the $name run did not check its 62 output bits, see $dir/$name.log"
    }
    set figures [regexp -all -inline -line {^unknown_outputs = (\d+)$} $text]
    if {[llength $figures] != 2} {
        fail "no single unknown_outputs line in $dir/$name.log"
    }
    if {![regexp -line {^wrong_levels = (\d+)$} $text -> wrong]} {
        fail "no wrong_levels line in $dir/$name.log"
    }
    if {$wrong != 0} {
        fail "the $name run leaves $wrong output bits off their reset levels, see $dir/$name.log"
    }
    foreach line [regexp -all -inline -line {^reset from .*$} $text] {
        puts "$name, $line"
    }
    return [lindex $figures 1]
}

set dir [need SIGNOFF_DIR]

set cells [kit_root]/libs.ref/sg13g2_stdcell/verilog
set testbench $root/benches/seq_reset.sv
set netlist $root/build/syn/bls_sequencer.v
set rtl $root/rtl/bls_sequencer.sv
foreach path [list $testbench $netlist $rtl $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

if {[file mtime $netlist] < [file mtime $rtl]} {
    fail "$netlist is older than $rtl, run make build/syn/bls_sequencer.v"
}

# neither run sees the RTL's simulation-only reset delay
set gates [unknown_outputs $dir cells [list $testbench $netlist $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {}]
set logic [unknown_outputs $dir rtl [list $testbench $rtl] -DSYNTHESIS]

# the figure is the sum over the two runs
puts "unknown_outputs = [expr {$gates + $logic}]"
