#!/usr/bin/env tclsh
# flow bench: scarp_cancel through the kit's stock OpenROAD flow (ORFS, sky130hd) from the inputs
# in flow/, then the routed design's violations and its worst setup and hold slack at the slow
# and fast corners with 5 % derates (flow/slack.tcl). Starts in the project's root and works in
# $SIGNOFF_DIR (build/flow outside signoff). Any failed step, missing report or unread number
# exits 1 with the reason.

package require json

proc fail {why} {
    puts stderr "flow: $why"
    exit 1
}

# the last lines of a log, for a failed step
proc tail {path {lines 30}} {
    if {![file readable $path]} { return "" }
    set f [open $path]
    set text [split [string trimright [read $f]] \n]
    close $f
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

proc need_file {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    return $path
}

proc read_text {path} {
    set f [open [need_file $path]]
    set text [read $f]
    close $f
    return $text
}

# one integer metric of a stage's metrics file
proc metric {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        fail "can't parse $path: $metrics"
    }
    if {![dict exists $metrics $key]} { fail "no $key in $path" }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        fail "$key in $path is '$value', not a count"
    }
    return $value
}

# runs a command with its output appended to the log; fails with the log's tail
proc run {what log args} {
    set f [open $log a]
    puts $f "\n### $what: $args"
    close $f
    if {[catch {exec {*}$args >>& $log} message]} {
        fail "$what failed ($message); the end of $log:\n[tail $log]"
    }
}

set root [pwd]
foreach path {flow/config.mk flow/scarp_cancel.sdc flow/slack.tcl rtl/scarp_cancel.sv} {
    if {![file isfile $path]} { fail "start in the project's root: no $path here" }
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"
}
set flow_home $env(FLOW_HOME)

set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
                                ? $env(SIGNOFF_DIR) : "build/flow"}]]
set orfs [file join $work orfs]
set log [file join $work flow.log]
file delete -force $orfs $log
file mkdir $orfs

# Yosys's abc hangs with a long TMPDIR; the flow takes NUM_CORES threads
set env(TMPDIR) /tmp
if {![info exists env(NUM_CORES)] || $env(NUM_CORES) eq ""} { set env(NUM_CORES) 2 }
if {![string is integer -strict $env(NUM_CORES)] || $env(NUM_CORES) < 1} {
    fail "NUM_CORES is '$env(NUM_CORES)', not a number of cores"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }

# the stock flow to the final layout, then its KLayout DRC of the final GDS
set make [list make -C $orfs -f [file join $flow_home Makefile] \
              DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs]
set start [clock seconds]
puts "flow: ORFS in $orfs on $env(NUM_CORES) cores, log $log"
run "the flow (make finish)" $log {*}$make finish
run "KLayout DRC (make drc)" $log {*}$make drc

set design sky130hd/scarp_cancel/base
set results [file join $orfs results $design]
set reports [file join $orfs reports $design]
set logs [file join $orfs logs $design]

# detailed router: its metric and its last report, one "violation type" entry a violation
set drc_metric [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set drc_report [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
set drc_errors [expr {max($drc_metric, $drc_report)}]

# antenna check after routing
set antenna_nets [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]

# the final report's electrical checks: slew, capacitance and fanout violators
set drv 0
foreach key {max_slew max_cap max_fanout} {
    incr drv [metric [file join $logs 6_report.json] finish__timing__drv__$key]
}

# KLayout DRC of the final GDS: the flow's count, with its report present
need_file [file join $reports 6_drc.lyrdb]
set klayout_drc [string trim [read_text [file join $reports 6_drc_count.rpt]]]
if {![string is integer -strict $klayout_drc] || $klayout_drc < 0} {
    fail "6_drc_count.rpt holds '$klayout_drc', not a count"
}

# slack of the routed design at every corner, derated, in the flow's own environment
foreach path {6_final.odb 6_final.spef} { need_file [file join $results $path] }
run "the slack report (flow/slack.tcl)" $log {*}$make run \
    RUN_SCRIPT=[file join $root flow slack.tcl] RUN_LOG_NAME_STEM=7_slack
set slack_log [file join $logs 7_slack.log]
set slack_text [read_text $slack_log]
if {[regexp -line {^\[ERROR} $slack_text]} { fail "flow/slack.tcl reported an error; see $slack_log" }
if {![regexp -line {^slack corners (.+)$} $slack_text -> corners]} {
    fail "no corners in $slack_log"
}
foreach corner $corners {
    foreach check {setup hold} {
        if {![regexp -line "^slack $corner $check (\\S+)\$" $slack_text -> value]
            || ![string is double -strict $value] || abs($value) > 1e6} {
            fail "no finite $check slack at the $corner corner in $slack_log"
        }
        lappend worst($check) $value
        set slack($corner,$check) $value
    }
}

set violations [expr {$drc_errors + $antenna_nets + $drv + $klayout_drc}]
puts "flow: [expr {[clock seconds] - $start}] s; path reports in [file join $reports 7_slack.rpt]"
puts "violations = $violations"
puts "drc_errors = $drc_errors"
puts "antenna_nets = $antenna_nets"
puts "drv_violations = $drv"
puts "klayout_drc = $klayout_drc"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$worst(setup)]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$worst(hold)]]
foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.4f" $corner $slack($corner,setup)]
    puts [format "hold_slack_%s_ns = %.4f" $corner $slack($corner,hold)]
}
