proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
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
