#!/usr/bin/env tclsh
# Accuracy of the simulator settings: runs a deck that `signoff sim` wrote (run.sp in a run
# folder) once more with tightened settings and prints each figure that the bench echoes, as
# written and tightened. It judges nothing; the README records the figures.
#
# usage: tclsh scripts/accuracy.tcl RUN_DIR OUT_DIR FROM TO [FROM TO ...]
# Every FROM is a piece of text of run.sp, replaced everywhere by TO, in which \n is a new line; a
# FROM that the deck does not hold is an error, so that a changed bench cannot pass through
# untightened.

proc figures {log} {
    set fh [open $log]
    set text [read $fh]
    close $fh
    set result {}
    foreach line [split $text \n] {
        # the benches echo their figures as 'name = number'; meas results are padded
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

if {[llength $argv] < 4 || [llength $argv] % 2} {
    puts stderr "usage: tclsh scripts/accuracy.tcl RUN_DIR OUT_DIR FROM TO \[FROM TO ...\]"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set out [file normalize [lindex $argv 1]]
set pairs [lrange $argv 2 end]

foreach file {run.sp run.log} {
    if {![file isfile [file join $run $file]]} {
        puts stderr "accuracy: [file join $run $file] is missing: run the bench first"
        exit 1
    }
}
set fh [open [file join $run run.sp]]
set deck [read $fh]
close $fh
foreach {from to} $pairs {
    if {[string first $from $deck] < 0} {
        puts stderr "accuracy: the deck holds no '$from'"
        exit 1
    }
    set deck [string map [list $from [string map [list {\n} \n] $to]] $deck]
}

file mkdir $out
foreach file [glob -directory $run -tails *.spice] {
    file copy -force [file join $run $file] [file join $out $file]
}
set fh [open [file join $out run.sp] w]
puts -nonewline $fh $deck
close $fh

cd $out
set started [clock milliseconds]
if {[catch {exec ngspice -b run.sp >& run.log} message]} {
    # ngspice exits non-zero on failed analyses; the log says which
    if {![file exists [file join $out run.log]]} {
        puts stderr "accuracy: ngspice did not run: $message"
        exit 1
    }
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set written [figures [file join $run run.log]]
set tightened [figures [file join $out run.log]]
if {![dict size $written]} {
    puts stderr "accuracy: no figure in [file join $run run.log]"
    exit 1
}
set status 0
dict for {name value} $written {
    if {![dict exists $tightened $name]} {
        puts stderr "accuracy: the tightened run printed no $name (see [file join $out run.log])"
        set status 1
        continue
    }
    puts [format "%s written %s tightened %s" $name $value [dict get $tightened $name]]
}
puts [format "seconds %.1f" $seconds]
exit $status
