#!/usr/bin/env tclsh
# logic bench: the cancellation network (rtl/scarp_cancel.sv) in Icarus, through two benches:
#   benches/logic_tb.sv        self-checking, around the real-number model with the nominal
#                              parameters of benches/logic_tb.params: failed checks
#   benches/logic_reset_tb.sv  output bits unknown in reset and after the release
# Compiles each with iverilog -g2012 into $SIGNOFF_DIR (build/logic outside signoff), runs it with
# vvp, and prints each bench's output and then
#   failures = N         failed checks of logic_tb
#   unknown_outputs = N  unknown output bits of logic_reset_tb
# Starts in the project's root. A failed compilation, a simulation that exits non-zero or stops
# at its time limit, and a missing or repeated summary line all exit 1 with the reason, and print
# no figure.

proc fail {why} {
    puts stderr "logic: $why"
    exit 1
}

# wall-clock limit of one simulation, seconds; each takes under a second on one core
set limit_s 120

set root [pwd]
set sources {
    logic_tb       {model/scarp_model.sv rtl/scarp_cancel.sv benches/logic_tb.sv}
    logic_reset_tb {rtl/scarp_cancel.sv benches/logic_reset_tb.sv}
}
set params [file join $root benches logic_tb.params]
foreach path [list {*}[lsort -unique [concat {*}[dict values $sources]]] benches/logic_tb.params] {
    if {![file isfile $path]} { fail "start in the project's root: no $path here" }
}

set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
                                ? $env(SIGNOFF_DIR) : "build/logic"}]]
file mkdir $work

# Compiles bench NAME into WORK/NAME.vvp; returns its path.
proc compile {name files} {
    global root work
    set vvp [file join $work $name.vvp]
    file delete -force $vvp
    set paths [lmap f $files {file join $root $f}]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$paths 2>@1} message]} {
        fail "iverilog failed on $name:\n$message"
    }
    if {$message ne ""} { puts "$name: iverilog: $message" }
    if {![file isfile $vvp]} { fail "iverilog wrote no $vvp" }
    return $vvp
}

# Runs a compiled bench in WORK with its output in WORK/NAME.log; returns the output.
proc simulate {name vvp args} {
    global work limit_s
    set log [file join $work $name.log]
    set code [catch {exec -ignorestderr timeout $limit_s vvp -n $vvp {*}$args >& $log} message]
    set fh [open $log]
    set text [read $fh]
    close $fh
    puts -nonewline $text
    if {$code != 0} {
        set status [lindex $::errorCode 0]
        if {$status eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            fail "$name did not finish in $limit_s s; see $log"
        }
        fail "$name failed ($message); see $log"
    }
    return $text
}

# The one summary line that matches pattern, with its numbers.
proc summary {name text pattern} {
    set lines [regexp -all -inline -line $pattern $text]
    set count [expr {[llength $lines] / 3}]
    if {$count == 0} { fail "$name printed no summary line" }
    if {$count > 1} { fail "$name printed $count summary lines" }
    lassign $lines -> bad total
    if {$total == 0} { fail "$name checked nothing" }
    if {$bad > $total} { fail "$name counted $bad failures of $total" }
    return [list $bad $total]
}

set start [clock milliseconds]
set text [simulate logic_tb [compile logic_tb [dict get $sources logic_tb]] +params=$params]
lassign [summary logic_tb $text {^logic_tb: (\d+) failed checks of (\d+)$}] failures checks
set text [simulate logic_reset_tb [compile logic_reset_tb [dict get $sources logic_reset_tb]]]
lassign [summary logic_reset_tb $text {^logic_reset_tb: (\d+) unknown output bits of (\d+) sampled$}] \
    unknown sampled

puts [format "logic: %.1f s in %s" [expr {([clock milliseconds] - $start) / 1000.0}] $work]
puts "failures = $failures"
puts "checks = $checks"
puts "unknown_outputs = $unknown"
puts "sampled_bits = $sampled"
