# command of bench model

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/command.tcl

set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set temp [need SIGNOFF_TEMP]
foreach path [list $header $netlist $root/build/rtl/bls_sequencer_vvp.inc] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

write_spiceinit $dir

# a bench deck on the sign-off header and netlist, title line first
proc deck {source name} {
    global dir header netlist
    set text [inline $source [subcircuits $netlist]]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set body [local_cosim_if_any $body]
    write_text $dir/$name.sp "$title\n.include $header\n.include $netlist\n$body"
    run $dir/$name.log ngspice -b $dir/$name.sp
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} [read_text $dir/$name.log] message]} {
        fail "$name: $message, see $dir/$name.log"
    }
}

proc local_cosim_if_any {text} {
    global dir
    if {[string first d_cosim $text] < 0} {
        return $text
    }
    return [local_cosim $text $dir]
}

cd $dir

# block run and fit
deck $root/benches/model_blocks.sp blocks
if {![file exists $dir/model_blocks.raw]} {
    fail "the block run wrote no raw file, see $dir/blocks.log"
}
run $dir/fit.log python3 $root/benches/model_fit.py fit $dir/model_blocks.raw \
    --temp $temp --params $dir/model.params

# one run of the whole circuit on transistors
deck $root/benches/model_array.sp array
check_cosim $dir/array.log
run $dir/array_measure.log python3 $root/benches/measure.py array $dir/array.raw --bus \
    --round 3 --table $dir/transistors.txt

# the model on the same slot timing and bus levels
run $dir/model_build.log iverilog -g2012 -Wall -o $dir/model_bench.vvp \
    $root/benches/model_bench.sv $root/model/buslinesink_model.sv $root/rtl/bls_sequencer.sv
run $dir/model_run.log vvp -n $dir/model_bench.vvp +model_params=$dir/model.params \
    +levels=$dir/transistors.txt +out=$dir/model.txt +new_reference=$dir/new_reference.txt
if {[string first "model_bench: done" [read_text $dir/model_run.log]] < 0} {
    fail "the model bench did not finish, see $dir/model_run.log"
}
run $dir/compare.log python3 $root/benches/model_fit.py compare \
    $dir/transistors.txt $dir/model.txt $dir/new_reference.txt

# figures
puts [string trim [read_text $dir/fit.log]]
foreach name {worst_err_pct sigma_corr_pct} {
    puts "round3_$name = [figure $dir/array_measure.log $name]"
}
puts [string trim [read_text $dir/compare.log]]
