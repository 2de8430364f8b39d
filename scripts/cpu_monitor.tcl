#!/usr/bin/env tclsh
# CPU time of the sign-off's runs, bench by bench: polls /proc and credits each process to the run
# folder that it works for, then writes a table of core-minutes a bench when the stop file appears.
#
#   tclsh scripts/cpu_monitor.tcl WATCHED OUTPUT STOPFILE [POLL_MS]
#
# A process belongs to a run when its SIGNOFF_DIR (the command benches and everything they start)
# or else its working folder (the deck benches' ngspice) lies under WATCHED (build/signoff). Its key
# is the path below WATCHED up to the bench: CONFIG/spec/BENCH, or CONFIG/faults/FAULT and the
# like. Each process counts with the user and system time of its last poll, so a process loses at
# most one poll period of CPU (POLL_MS, default 250 ms) and one that lives less than a poll may be
# missed; the table prints the poll period and the number of processes seen, so that the bound
# can be read off. The whole CI's own CPU time is measured apart (.ci/run) and bounds the sum.

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/cpu_monitor.tcl WATCHED OUTPUT STOPFILE \[POLL_MS\]"
    exit 2
}
lassign $argv watched output stopfile poll
if {$poll eq {}} { set poll 250 }
set watched [file normalize $watched]
if {![file readable /proc/self/stat]} {
    puts stderr "cpu_monitor: /proc is not readable"
    exit 2
}

# clock ticks a second, which /proc/PID/stat counts in
if {[catch {exec getconf CLK_TCK} hz] || ![string is integer -strict $hz] || $hz <= 0} {
    puts stderr "cpu_monitor: getconf CLK_TCK failed: $hz"
    exit 2
}

# the bench key of a path under the watched folder, or {} outside it
proc key_of {path} {
    global watched
    set path [file normalize $path]
    if {[string first $watched/ $path/] != 0} { return {} }
    set parts [file split [string range $path [string length $watched/] end]]
    if {[llength $parts] < 3} { return [join $parts /] }
    return [join [lrange $parts 0 2] /]
}

# the key of a process, from its environment or its working folder; {} if it is not a run's
proc key_of_pid {pid} {
    if {![catch {open /proc/$pid/environ} fh]} {
        fconfigure $fh -translation binary
        set env [read $fh]
        close $fh
        foreach entry [split $env \0] {
            if {[string match SIGNOFF_DIR=* $entry]} {
                set key [key_of [string range $entry 12 end]]
                if {$key ne {}} { return $key }
            }
        }
    }
    if {[catch {file readlink /proc/$pid/cwd} cwd]} { return {} }
    return [key_of $cwd]
}

# user + system ticks and start time of a process, or {} if it has gone
proc stat_of {pid} {
    if {[catch {open /proc/$pid/stat} fh]} { return {} }
    set text [read $fh]
    close $fh
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    # fields from the state on: utime and stime are the 12th and 13th, starttime the 20th
    return [list [expr {[lindex $fields 11] + [lindex $fields 12]}] [lindex $fields 19]]
}

# id -> {key ticks}, where id is the pid and its start time (pids are reused)
array set seen {}
array set keyed {}
while {![file exists $stopfile]} {
    foreach dir [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        set pid [file tail $dir]
        set stat [stat_of $pid]
        if {$stat eq {}} continue
        lassign $stat ticks start
        set id $pid/$start
        if {![info exists keyed($id)]} {
            set keyed($id) [key_of_pid $pid]
        }
        if {$keyed($id) eq {}} continue
        set seen($id) [list $keyed($id) $ticks]
    }
    after $poll
}

array set cpu {}
array set count {}
foreach id [array names seen] {
    lassign $seen($id) key ticks
    if {![info exists cpu($key)]} {
        set cpu($key) 0
        set count($key) 0
    }
    incr cpu($key) $ticks
    incr count($key)
}
set fh [open $output w]
puts $fh "# core-minutes a bench: user + system time of every process of its runs (scripts/cpu_monitor.tcl,\
    polled every $poll ms: each process may lose up to one poll of CPU)"
puts $fh [format "%-36s %9s %13s" key processes core_minutes]
set total 0
foreach key [lsort [array names cpu]] {
    puts $fh [format "%-36s %9d %13.2f" $key $count($key) [expr {$cpu($key) / double($hz) / 60.0}]]
    incr total $cpu($key)
}
puts $fh [format "%-36s %9d %13.2f" total [array size seen] [expr {$total / double($hz) / 60.0}]]
close $fh
