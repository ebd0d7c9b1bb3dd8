set project_root [file dirname [file dirname [file normalize [info script]]]]

# messages carry the bench's name, or the script's where none is set
proc fail {message} {
    set name [file rootname [file tail $::argv0]]
    if {[info exists ::bench]} {
        set name $::bench
    }
    puts stderr "$name: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc kit_root {} {
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk_root $::env(PDK_ROOT)
    }
    return $pdk_root/ihp-sg13g2
}

# one thread and the kit's compiled models for each ngspice run in the folder
proc write_spiceinit {dir} {
    set init "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append init "osdi [kit_root]/libs.tech/ngspice/osdi/$model.osdi\n"
    }
    write_text $dir/.spiceinit $init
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

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc subcircuits {path} {
    set names {}
    foreach {line name} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [read_text $path]] {
        lappend names [string tolower $name]
    }
    return $names
}

# a deck with its includes written out, so that paths in it can be changed; the
# subcircuits named in skip come from the sign-off netlist instead
proc inline {path {skip {}}} {
    set text ""
    set dropping 0
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {$dropping} {
            if {[regexp -nocase {^\.ends\M} $line]} {
                set dropping 0
            }
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $skip} {
            set dropping 1
        } elseif {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            set name [string map [list {$ROOT} $::project_root] [string trim $name {"'}]]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            append text [inline [file normalize $name] $skip]
        } else {
            append text $line \n
        }
    }
    return $text
}

# ngspice lowers the case of the path on a d_cosim line, so it gets a link of its own
proc local_cosim {text dir} {
    set pattern {sim_args=\["([^"]+)"\]}
    if {![regexp $pattern $text -> vvp]} {
        fail "no d_cosim model with a path in the deck"
    }
    if {![file readable $vvp]} {
        fail "$vvp does not open"
    }
    file delete $dir/sequencer.vvp
    file link -symbolic $dir/sequencer.vvp $vvp
    regsub -all $pattern $text {sim_args=["./sequencer.vvp"]} text
    return $text
}

# icarus reports a file it cannot open and ngspice goes on without it
proc check_cosim {log} {
    set text [read_text $log]
    foreach sign {{Unable to open input file} {mismatched XSPICE/co-simulator}} {
        if {[string first $sign $text] >= 0} {
            fail "the sequencer did not load in the co-simulation, see $log"
        }
    }
}

proc finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

proc figure {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" [read_text $log] -> value]
            || ![finite $value]} {
        fail "no number for $name in $log"
    }
    return $value
}

proc check_round {log from_ns to_ns} {
    set rises [regexp -all -inline -line {^lsel0_rise_ns = (\S+)} [read_text $log]]
    foreach edge [list $from_ns $to_ns] {
        set found 0
        foreach {line time} $rises {
            if {abs($time - $edge) < 10} {
                set found 1
            }
        }
        if {!$found} {
            fail "the gate-level sequencer has no lsel0 edge near $edge ns, see $log"
        }
    }
}

proc logic_uw {log} {
    set report [read_text $log]
    if {![regexp -line {^unannotated\s+(\d+)} $report -> unannotated] || $unannotated != 0} {
        fail "the VCD leaves pins without activity, see $log"
    }
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> watts]
            || ![finite $watts]} {
        fail "no total in the power report, see $log"
    }
    return [expr {1e6 * $watts}]
}
