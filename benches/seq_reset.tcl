# command of bench seq_reset

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq_reset: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# one run of the reset test, with both starting levels of RST_N
proc unknown_outputs {dir name sources defines} {
    run $dir/${name}_build.log iverilog -g2012 {*}$defines -s seq_reset -o $dir/$name.vvp {*}$sources
    run $dir/$name.log vvp -n $dir/$name.vvp
    set text [read_text $dir/$name.log]
    if {![regexp -line {^checked_bits = 60$} $text]} {
        fail "the $name run did not check its 60 output bits, see $dir/$name.log"
    }
    set figures [regexp -all -inline -line {^unknown_outputs = (\d+)$} $text]
    if {[llength $figures] != 2} {
        fail "no single unknown_outputs line in $dir/$name.log"
    }
    foreach line [regexp -all -inline -line {^reset from .*$} $text] {
        puts "$name, $line"
    }
    return [lindex $figures 1]
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir $::env(SIGNOFF_DIR)

set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
}
set cells $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set bench $root/benches/seq_reset.sv
set netlist $root/build/syn/bls_sequencer.v
set rtl $root/rtl/bls_sequencer.sv
foreach path [list $bench $netlist $rtl $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

if {[file mtime $netlist] < [file mtime $rtl]} {
    fail "$netlist is older than $rtl, run make build/syn/bls_sequencer.v"
}

# neither run sees the RTL's simulation-only reset delay
set gates [unknown_outputs $dir cells [list $bench $netlist $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v] {}]
set logic [unknown_outputs $dir rtl [list $bench $rtl] -DSYNTHESIS]

# the figure is the sum over the two runs
puts "unknown_outputs = [expr {$gates + $logic}]"
