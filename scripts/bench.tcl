# Common parts of the command benches: environment, deck pieces, the ngspice run, latch timing

namespace eval ::bench {}

proc ::bench::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# everything above the listed cells: integ2, flash, the logic and the top level
# ngspice reads the deck in lower case, the d_cosim model's sim_args included, so the compiled logic
# is reached through a link in the run folder, named in lower case, from ngspice started there.
proc ::bench::includes {root} {
    set dir [env DIR]
    set cosim [file join $dir scarp_cancel_cosim.spice]
    set vvp [file join $root build rtl scarp_cancel_cosim]
    if {![file isfile $vvp]} {
        error "$vvp is missing: run make first"
    }
    set link [file join $dir logic.vvp]
    file delete $link
    file link -symbolic $link $vvp
    set in [open [file join $root benches scarp_cancel_cosim.spice]]
    set text [string map [list {$ROOT/build/rtl/scarp_cancel_cosim} ./logic.vvp] [read $in]]
    close $in
    if {[string first ./logic.vvp $text] < 0} {
        error "benches/scarp_cancel_cosim.spice no longer names \$ROOT/build/rtl/scarp_cancel_cosim"
    }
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

proc ::bench::sources {root dcin release wake {amplitude 0} {frequency 1e5} {phase 0}} {
    set params "dcin=$dcin release=$release wake=$wake amp=$amplitude fin=$frequency phase=$phase"
    return ".param $params\n.include [file join $root benches sources.spice]"
}

# Integration settings of the whole-circuit decks
# Gear integration with the truncation tolerance loosened to xtrtol=7. With trapezoidal
# integration at that tolerance the sc_hd flops of clkgen released the integrators on the wrong
# CLK edge at ff and 105 C, and now and then reset both integrators mid-run; under gear they keep
# their states and edges there (the dc rows release_edge and integ_resets watch for it at every
# corner). Gear at the truncation tolerance that ngspice sets for a deck with d_cosim gave the
# same dc figures at 13 s a clock, against about 3 s a clock at xtrtol=7.
#
# The operating point, in power-down, falls back on a transient of 1 us in 1 ns steps where gmin and
# source stepping fail (ngspice's own fallback runs 10 us in 100 ns steps). Some mismatch samples
# need it: at tt, sample 3 at 0 FS spent over 40 minutes in the default fallback before it was
# stopped; with this one the whole 136-clock run took 256 s.
proc ::bench::settings {} {
    return ".option klu method=gear"
}

# The truncation tolerance factor of the whole-circuit decks: 7, or the bench parameter xtrtol,
# with which the accuracy runs of `make accuracy` tighten it.
proc ::bench::xtrtol {} {
    if {[info exists ::env(SIGNOFF_XTRTOL)] && $::env(SIGNOFF_XTRTOL) ne {}} {
        set value $::env(SIGNOFF_XTRTOL)
        if {![string is double -strict $value] || $value <= 0} {
            error "xtrtol must be a positive number, not '$value'"
        }
        return $value
    }
    return 7
}

# The whole modulator from power-down release, with the input
# dcin + amplitude*sin(2 pi frequency t + phase) of full scale (phase in degrees): writes and runs
# the deck NAME.sp in the run folder and returns the record, the codes of the count clocks from
# VALID on, the time window of those clocks and the release time.
# extra holds deck lines of a start state (.ic at the operating point), empty for the usual one.
proc ::bench::whole {name dcin wake count {amplitude 0} {frequency 1e5} {phase 0} {extra {}}} {
    set root [pwd]
    set dir [env DIR]
    set dvdd [env DVDD]
    set period 100e-9
    set release 0.53e-6
    set restart [expr {$wake ? $release + 4e-6 : $release}]
    set tstop [expr {$restart + (33 + $count + 2) * $period}]

    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh "$name at [env CORNER], dcin = $dcin, amplitude = $amplitude, phase = $phase, wake = $wake"
    puts $fh [includes $root]
    puts $fh [sources $root $dcin $release $wake $amplitude $frequency $phase]
    puts $fh "Xdut AVDD AVSS DVDD DVSS VINP VINN REFP REFN CLK PD Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID\
        T0 T1 T2 T3 T4 T5 T6 V2 scarp"
    if {$extra ne {}} {
        puts $fh $extra
    }
    set vectors {clk valid y0 y1 y2 y3 y4 y5 y6 t0 t1 t2 t3 t4 t5 t6 v2 xdut.ckc xdut.p1 xdut.p1d xdut.p2 xdut.p2d xdut.rst
        xdut.u1p xdut.u1n xdut.t0a xdut.t1a xdut.t2a xdut.t3a xdut.t4a xdut.t5a xdut.t6a xdut.v2a
        refp refn avdd dvdd i(vavdd) i(vdvdd) i(vrefp) i(vrefn)}
    set names [lmap v $vectors {expr {[string match i(*) $v] ? $v : "v($v)"}}]
    puts $fh "[settings]
.control
set num_threads=1
set xtrtol=[xtrtol]
optran 1 1 1 1n 1u 0
save [join $names { }]
tran 0.2n $tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata [file join $dir $name.txt] [join $names { }]
.endc
.end"
    close $fh

    set started [clock milliseconds]
    ngspice $deck [file join $dir $name.log]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set clocks [expr {$tstop / $period}]
    set fh [open [file join $dir $name.time] w]
    puts $fh [format "%d clocks in %.1f s, %.2f s a clock" [expr {round($clocks)}] $seconds [expr {$seconds / $clocks}]]
    close $fh

    # codes from VALID on
    set record [measure::read_wrdata [file join $dir $name.txt] $names [expr {$tstop - 1e-9}]]
    foreach vector $names {
        dict set record [string map {v( {} ( {} ) {}} $vector] [dict get $record $vector]
    }
    set sampled [measure::clocked $record clk {y0 y1 y2 y3 y4 y5 y6 valid} $dvdd 50e-9]
    if {$wake} {
        # only the clocks after the second release count
        set from [expr {[lsearch -bisect -real [dict get $sampled edges] $restart] + 1}]
        dict for {name values} $sampled {
            dict set sampled $name [lrange $values $from end]
        }
    }
    set codes [measure::codes $sampled {y0 y1 y2 y3 y4 y5 y6}]
    set window [measure::after_valid $codes [dict get $sampled valid] $count]
    set first [measure::first_valid [dict get $sampled valid]]
    set edges [dict get $sampled edges]
    set t0 [lindex $edges $first]
    set t1 [expr {[lindex $edges [expr {$first + $count - 1}]] + $period}]
    return [dict create record $record codes $window t0 $t0 t1 $t1 restart $restart]
}

# Runs ngspice on a deck, from the deck's folder, its output in log, and fails on ngspice's own
# error messages and on a logic bridge that could not load the compiled logic.
# A run whose every thread waits on a futex while no CPU time is spent, over [deadlock_polls] polls
# 2 s apart, is stopped and fails. d_cosim's Icarus bridge (ivlng.so) ended that way, both threads
# in pthread_cond_wait, whenever VVP could not open the compiled logic; ngspice had read its path
# in lower case (Design failures, "Whole-circuit runs that never finished").
proc ::bench::deadlock_polls {} { return 15 }

# ngspice's own messages that void a run, and those of a logic bridge that could not load the logic
proc ::bench::error_patterns {} {
    return {{timestep too small} {doAnalyses: } {Error on line} {simulation(s) aborted}
        {Unable to open input file} {Icarus shim failed}}
}

proc ::bench::ngspice {deck log {command {ngspice -b}}} {
    set out [open $log w]
    set here [pwd]
    cd [file dirname [file normalize $deck]]
    set failed [catch {open "|$command [list [file normalize $deck]] 2>@1" r} chan]
    cd $here
    if {$failed} {
        close $out
        error "could not start ngspice on $deck: $chan"
    }
    fconfigure $chan -blocking 0
    set id [pid $chan]
    set text {}
    set stuck 0
    set ticks -1
    while {1} {
        set data [read $chan]
        append text $data
        puts -nonewline $out $data
        if {[eof $chan]} { break }
        after 2000
        set now [cpu_ticks $id]
        if {$now >= 0 && $now == $ticks && [all_waiting $id]} { incr stuck } else { set stuck 0 }
        set ticks $now
        if {$stuck >= [deadlock_polls]} {
            catch {exec kill -KILL $id}
            catch {close $chan}
            puts $out "\nbench: ngspice deadlocked on $deck (every thread waiting on a futex, no CPU time\
                for [deadlock_polls] polls); stopped it"
            close $out
            error "ngspice deadlocked on $deck (see $log)"
        }
    }
    close $out
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        error "ngspice failed on $deck (see $log): [string range $message 0 200]"
    }
    foreach pattern [error_patterns] {
        if {[string first $pattern $text] >= 0} {
            error "ngspice reported '$pattern' on $deck (see $log)"
        }
    }
}

# CPU time of a process in clock ticks, or -1 where /proc does not have it
proc ::bench::cpu_ticks {id} {
    if {[catch {open /proc/$id/stat} fh]} { return -1 }
    set text [read $fh]
    close $fh
    # the fields after the command name, which is in parentheses
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    return [expr {[lindex $fields 11] + [lindex $fields 12]}]
}

# 1 if every thread of the process sleeps in a futex wait
proc ::bench::all_waiting {id} {
    set tasks [glob -nocomplain -directory /proc/$id/task *]
    if {$tasks eq {}} { return 0 }
    foreach task $tasks {
        if {[catch {
            set fh [open $task/wchan]
            set wchan [read $fh]
            close $fh
        }]} { return 0 }
        if {[string first futex $wchan] < 0} { return 0 }
    }
    return 1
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

# Smallest time between the last comparator output crossing after a CK_CMP rise and the next P1D
# rise, over the clocks in t0..t1 in which some output changed. The comparator outputs are read on
# AVDD, ahead of the level shifters.
proc ::bench::decision_margin {record avdd dvdd t0 t1} {
    set time [dict get $record time]
    set half [expr {$dvdd / 2.0}]
    set decisions [measure::rising_edges $time [dict get $record xdut.ckc] $half]
    set p1d [measure::rising_edges $time [dict get $record xdut.p1d] $half]
    set changes {}
    foreach name {t0a t1a t2a t3a t4a t5a t6a v2a} {
        lappend changes {*}[crossings $time [dict get $record xdut.$name] [expr {$avdd / 2.0}]]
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

# A start state for the whole circuit: every comparator's output latch (the seven of the flash and
# the stage-2 one) held at the operating point with Q at level (0 or 1), so that the codes held
# through power-down and reset are all zeros or all ones. ngspice releases .ic nodes when the
# transient starts; the latches keep those states until the comparators are enabled.
proc ::bench::latch_preset {level avdd} {
    set q [expr {$level ? $avdd : 0}]
    set qb [expr {$level ? 0 : $avdd}]
    set nodes {}
    foreach latch {xflash.xq0 xflash.xq1 xflash.xq2 xflash.xq3 xflash.xq4 xflash.xq5 xflash.xq6 xcmp2} {
        lappend nodes "v(xdut.$latch.qi)=$q" "v(xdut.$latch.qbi)=$qb"
    }
    return ".ic [join $nodes { }]"
}
