# openroad session on the routed sequencer, both corners at once

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

set results [need SEQUENCER_RESULTS]
set corners {slow fast}

define_corners {*}$corners
foreach corner $corners {
    foreach lib [need [string toupper $corner]_LIB_FILES] {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}

set ::clock_tree_built 1
source [need SEQUENCER_SDC]

# the SDC sets port loads after the SPEF, which OpenSTA times only once the
# SPEF is read again
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}

# every net that has loads must be annotated in full
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] || $partial != 0} {
    error "the SPEF leaves drivers partly unannotated"
}
foreach line [split $annotation \n] {
    if {[regexp {^\s+(\S+)$} $line -> name]} {
        set pin [sta::find_pin $name]
        if {$pin eq "NULL"} {
            error "$name is left unannotated"
        }
        set net [expr {[$pin is_top_level_port] ? [get_nets -quiet $name] : [$pin net]}]
        if {$net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
            error "$name drives loads without parasitics"
        }
    }
}

# every endpoint constrained
sta::redirect_string_begin
check_setup -verbose
set unchecked [sta::redirect_string_end]
if {[string trim $unchecked] ne ""} {
    puts $unchecked
    error "check_setup is not clean"
}

# slack
foreach side {max min} {
    puts "worst_${side}_slack_ns = [sta::worst_slack -$side]"
    foreach corner $corners {
        puts "worst_${side}_slack_${corner}_ns = [sta::worst_slack -$side -corner $corner]"
    }
}
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# derate as applied
# every arc of the clock network is timed with the SDC's derates and again
# without any, and the ratio of the summed increments is the derate that the
# timer applied, separately for cells and nets, early and late, at each corner
proc clock_edges {} {
    set edges {}
    set seen {}
    set queue {}
    foreach clock [all_clocks] {
        lappend queue {*}[get_property $clock sources]
    }
    while {[llength $queue]} {
        set pin [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set name [get_full_name $pin]
        if {[dict exists $seen $name]} continue
        dict set seen $name 1
        foreach vertex [$pin vertices] {
            set iterator [$vertex out_edge_iterator]
            while {[$iterator has_next]} {
                set edge [$iterator next]
                set to [$edge to_pin]
                if {$to eq $pin || ![sta::is_clock $to]} continue
                set role [expr {[$edge role] eq "wire" ? "net" : "cell"}]
                foreach arc [$edge timing_arcs] {
                    lappend edges [list $role $pin [$arc from_edge_name] $to [$arc to_edge_name]]
                }
                lappend queue $to
            }
            $iterator finish
        }
    }
    return $edges
}

# corner -> seconds, for one pin, transition and side
# only arrivals from the rising source edge are taken, because OpenSTA keeps
# arrivals as floats, which near the falling edge at 500 ns resolve 0.06 ps,
# as much as a short net's whole delay
proc clock_arrivals {pin transition side} {
    set found {}
    foreach vertex [$pin vertices] {
        set paths [$vertex path_iterator $transition $side]
        while {[$paths has_next]} {
            set path [$paths next]
            if {![regexp {^\S+ (\S+) \S+ \S+ \^ \(clock prop\)} [$path tag] -> corner]} continue
            set arrival [$path arrival]
            if {[dict exists $found $corner]} {
                set arrival [tcl::mathfunc::$side $arrival [dict get $found $corner]]
            }
            dict set found $corner $arrival
        }
        $paths finish
    }
    return $found
}

# {role corner side} -> summed increments
proc increments {edges} {
    sta::worst_slack_cmd max
    sta::worst_slack_cmd min
    set sums {}
    foreach side {max min} {
        foreach edge $edges {
            lassign $edge role from from_transition to to_transition
            set before [clock_arrivals $from $from_transition $side]
            set after [clock_arrivals $to $to_transition $side]
            dict for {key arrival} $after {
                if {![dict exists $before $key]} continue
                set sum [list $role $key $side]
                if {![dict exists $sums $sum]} {
                    dict set sums $sum 0.0
                }
                dict set sums $sum [expr {[dict get $sums $sum] + $arrival - [dict get $before $key]}]
            }
        }
    }
    return $sums
}

set edges [clock_edges]
puts "clock_arcs = [llength $edges]"
set derated [increments $edges]
unset_timing_derate
set plain [increments $edges]

set applied {}
foreach role {cell net} {
    foreach corner $corners {
        foreach side {max min} {
            set key [list $role $corner $side]
            if {![dict exists $derated $key] || ![dict exists $plain $key] || [dict get $plain $key] <= 0} {
                error "no $role delay on the clock network at $corner ($side)"
            }
            set ratio [expr {[dict get $derated $key] / [dict get $plain $key]}]
            set percent [expr {100.0 * ($side eq "max" ? $ratio - 1 : 1 - $ratio)}]
            puts [format "derate_%s_%s_%s_pct = %.5f" $role $corner [expr {$side eq "max" ? "late" : "early"}] $percent]
            lappend applied $percent
        }
    }
}
# OpenSTA keeps arrivals as floats, which leaves the summed net increments
# about 1e-3 points off, so the figure is given to 0.01 points
puts [format "derate_applied_pct = %.2f" [tcl::mathfunc::min {*}$applied]]
