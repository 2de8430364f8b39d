# Common parts of the command benches: environment, deck pieces, the ngspice run, latch timing

namespace eval ::bench {}

proc ::bench::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# everything above the listed cells: integ2, flash, the logic and the top level
proc ::bench::includes {root} {
    set cosim [file join [env DIR] scarp_cancel_cosim.spice]
    set in [open [file join $root benches scarp_cancel_cosim.spice]]
    set text [string map [list {$ROOT} $root] [read $in]]
    close $in
    set out [open $cosim w]
    puts -nonewline $out $text
    close $out
    set lines [list ".include [env HEADER]" ".include [env NETLIST]"]
    foreach file [list cells/integ2.spice cells/flash.spice build/xschem/scarp.spice] {
        set path [file join $root $file]
        if {![file isfile $path]} {
            error "$path is missing: run make first"
        }
        lappend lines ".include $path"
    }
    lappend lines ".include $cosim"
    return [join $lines \n]
}

proc ::bench::sources {root dcin release wake} {
    return ".param dcin=$dcin release=$release wake=$wake\n.include [file join $root benches sources.spice]"
}

proc ::bench::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck (see $log): [string range $message 0 200]"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach pattern {{timestep too small} {doAnalyses: } {Error on line} {simulation(s) aborted}} {
        if {[string first $pattern $text] >= 0} {
            error "ngspice reported '$pattern' on $deck (see $log)"
        }
    }
}

# Times at which wave crosses level in either direction, interpolated.
proc ::bench::crossings {time wave level} {
    set result {}
    set previous_t {}
    foreach t $time v $wave {
        if {$previous_t ne {} && ($previous_v - $level) * ($v - $level) < 0} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Smallest time between the last latch output crossing after a CK_CMP rise and the next P1D rise,
# over the clocks in t0..t1 in which some output changed.
proc ::bench::decision_margin {record dvdd t0 t1} {
    set time [dict get $record time]
    set half [expr {$dvdd / 2.0}]
    set decisions [measure::rising_edges $time [dict get $record xdut.ckc] $half]
    set p1d [measure::rising_edges $time [dict get $record xdut.p1d] $half]
    set changes {}
    foreach name {t0 t1 t2 t3 t4 t5 t6 v2} {
        lappend changes {*}[crossings $time [dict get $record $name] $half]
    }
    set changes [lsort -real $changes]
    set worst {}
    foreach decision $decisions {
        if {$decision < $t0 || $decision > $t1} continue
        set index [lsearch -real -sorted -bisect $p1d $decision]
        set p1d_rise [lindex $p1d [expr {$index + 1}]]
        if {$p1d_rise eq {}} continue
        set last {}
        foreach change $changes {
            if {$change > $decision && $change < $p1d_rise + 20e-9} {
                set last $change
            }
        }
        if {$last eq {}} continue
        set margin [expr {$p1d_rise - $last}]
        if {$worst eq {} || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq {}} {
        error "decision_margin: no latch output changed between $t0 and $t1 s"
    }
    return $worst
}
