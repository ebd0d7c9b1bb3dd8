# command of bench seq_bench

set root [file dirname [file dirname [file normalize [info script]]]]

source $root/benches/command.tcl

set dir [need SIGNOFF_DIR]

set sources [list $root/benches/seq_bench.sv $root/model/buslinesink_model.sv $root/rtl/bls_sequencer.sv]
set params $root/model/typical.params
foreach path [concat $sources [list $params]] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

run $dir/seq_bench_build.log iverilog -g2012 -Wall -s seq_bench -o $dir/seq_bench.vvp {*}$sources
run $dir/seq_bench.log vvp -n $dir/seq_bench.vvp +model_params=$params

# the bench prints its figure once, as its last act before $finish
set text [read_text $dir/seq_bench.log]
set figures [regexp -all -inline -line {^failures = (\d+)$} $text]
if {[llength $figures] != 2} {
    fail "no single failures line in $dir/seq_bench.log"
}
if {![regexp -line {\$finish called} $text]} {
    fail "the simulation did not reach its \$finish, see $dir/seq_bench.log"
}

foreach line [regexp -all -inline -line {^fail at .*$} $text] {
    puts $line
}
puts "failures = [lindex $figures 1]"
