#!/usr/bin/env tclsh
# The model beside a transistor sine: tclsh scripts/model_sine.tcl PARAMS [AMPLITUDE] [CYCLES] [PHASE]
# runs the model with a parameter file (for example the one a dc run wrote at its corner, with no
# mismatch) on the sine of `make sine` (0.7 FS, 11 cycles in 1024 clocks, PD released at 0.53 us,
# so the first 1024 codes after VALID see the same input samples as the transistor record; PHASE is
# the sine's phase at t = 0 in degrees, as the sine bench's parameter phase), and
# prints the SNDR of that first record and of 64 such records pooled, read with the measurement
# code's Hann window and bins.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]

if {[llength $argv] < 1 || [llength $argv] > 4} {
    puts stderr "usage: tclsh scripts/model_sine.tcl PARAMS \[AMPLITUDE\] \[CYCLES\] \[PHASE\]"
    exit 2
}
lassign $argv params amplitude cycles phase
if {$amplitude eq {}} { set amplitude 0.7 }
if {$cycles eq {}} { set cycles 11 }
if {$phase eq {}} { set phase 0 }

set dir [file join $root build model_sine]
file mkdir $dir
set vvp [model::compile $root $dir]
set run [model::run $vvp $params [file join $dir codes.txt] 65536 0 $amplitude $cycles $phase]
set codes [dict get $run codes]
puts [format "first_record_sndr_db = %.2f" [measure::sndr [lrange $codes 0 1023]]]
puts [format "pooled_sndr_db = %.2f" [measure::sndr_pooled $codes 1024]]
set values {}
for {set start 0} {$start < 65536} {incr start 1024} {
    lappend values [measure::sndr [lrange $codes $start [expr {$start + 1023}]]]
}
set values [lsort -real $values]
puts [format "record_sndr_db = %.2f to %.2f over 64 records" [lindex $values 0] [lindex $values end]]
