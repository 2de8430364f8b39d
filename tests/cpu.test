# The CPU monitor of CI (scripts/cpu_monitor.tcl): a busy process of a run is credited to its bench

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory cpu_runs]

# Runs the monitor over WATCHED while COMMAND runs, and returns the table's lines
proc monitored {name watched command {env {}}} {
    global root scratch
    set table [file join $scratch $name.txt]
    set stop [file join $scratch $name.stop]
    file delete $table $stop
    set monitor [open "|tclsh [list [file join $root scripts cpu_monitor.tcl]] [list $watched] [list $table] [list $stop] 100 2>@1" r]
    after 300
    set saved [array get ::env]
    foreach {key value} $env { set ::env($key) $value }
    exec {*}$command
    array unset ::env
    array set ::env $saved
    after 300
    close [open $stop w]
    close $monitor
    set fh [open $table]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return $lines
}

# a second or two of CPU in a shell loop that starts no other process
set busy {sh -c {i=0; while [ $i -lt 2000000 ]; do i=$((i + 1)); done}}

test cpu-1.1 {a process whose SIGNOFF_DIR lies under the watched folder counts for its bench} -body {
    set watched [file join $scratch w1]
    set dir [file join $watched scarp spec dc tt_dcin_0.5]
    file mkdir $dir
    set lines [monitored w1 $watched $busy [list SIGNOFF_DIR $dir]]
    set row [lsearch -inline $lines {scarp/spec/dc *}]
    expr {[llength $row] == 3 && [lindex $row 2] >= 0.015 ? "counted" : $lines}
} -result {counted}

test cpu-1.2 {a process of another folder does not count} -body {
    set watched [file join $scratch w2]
    file mkdir $watched
    set lines [monitored w2 $watched $busy [list SIGNOFF_DIR [file join $scratch elsewhere]]]
    lindex $lines end
} -match regexp -result {^total\s+0\s+0\.00$}

test cpu-1.3 {the monitor fails without its arguments} -body {
    catch {exec tclsh [file join $root scripts cpu_monitor.tcl] 2>@1} message
    set message
} -match glob -result {usage:*}

cleanupTests
