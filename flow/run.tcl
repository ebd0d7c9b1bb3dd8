# command of bench flow

set root [file dirname [file dirname [file normalize [info script]]]]
set bench flow
source $root/benches/command.tcl

# the last 'name = number' line of a log
proc last_figure {path name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" [read_text $path]]
    if {![llength $found]} {
        fail "no $name in $path"
    }
    set value [lindex $found end]
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$name in $path is '$value', not a number"
    }
    return $value
}

set flow $root/flow
set flow_home [need FLOW_HOME]
set netlist $root/build/syn/bls_sequencer.v

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work $root/build/flow
}

# inputs
foreach path [list $flow_home/Makefile $flow/config.mk $flow/constraint.sdc $netlist] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}
foreach source [list $root/rtl/bls_sequencer.sv $root/syn/synth.tcl] {
    if {[file mtime $source] > [file mtime $netlist]} {
        fail "$netlist is older than $source: make build/syn/bls_sequencer.v"
    }
}

# fresh work folders, since make does not see a changed configuration
file mkdir $work
foreach folder {logs objects reports results runtime} {
    file delete -force $work/$folder
}
cd $work

# the flow's pictures start Qt, which otherwise makes /tmp/runtime-USER
file mkdir $work/runtime
file attributes $work/runtime -permissions 0700
set env(XDG_RUNTIME_DIR) $work/runtime

set make [list make -f $flow_home/Makefile DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=1]

# place and route
run $work/flow.log {*}$make finish

set settings {}
if {[catch {exec {*}$make print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} text]} {
    fail "make cannot print the flow's settings: $text"
}
foreach line [split $text \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "make does not print $name"
    }
}
set results [dict get $settings RESULTS_DIR]
foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists $results/$file]} {
        fail "the flow left no $results/$file"
    }
}

# timing of the routed design
set env(SEQUENCER_RESULTS) $results
set env(SEQUENCER_SDC) $flow/constraint.sdc
set env(SLOW_LIB_FILES) [dict get $settings SLOW_LIB_FILES]
set env(FAST_LIB_FILES) [dict get $settings FAST_LIB_FILES]
run $work/figures.log openroad -no_init -no_splash -exit -threads 1 $flow/figures.tcl
set setup [last_figure $work/figures.log worst_max_slack_ns]
set hold [last_figure $work/figures.log worst_min_slack_ns]
set derate [last_figure $work/figures.log derate_applied_pct]

# detailed router's last count, against its report
set route_log [dict get $settings LOG_DIR]/5_2_route.log
set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} [read_text $route_log]]
if {![llength $counts]} {
    fail "no violation count in $route_log"
}
set violations [lindex $counts end]
set drc_report [dict get $settings REPORTS_DIR]/5_route_drc.rpt
set listed [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
if {$listed != $violations} {
    fail "$route_log counts $violations violations, $drc_report lists $listed"
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "derate_pct = %.2f" $derate]
puts "route_violations = $violations"
