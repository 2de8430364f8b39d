#!/usr/bin/env tclsh
# sine bench: the whole modulator on transistors, 1024 clocks of a sine after VALID, read with the SNDR code.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]

set amplitude [bench::env AMP]
set cycles    [bench::env CYCLES]
# the sine's phase at t = 0 in degrees (the bench parameter phase; 0 where a row gives none)
set phase [expr {[info exists env(SIGNOFF_PHASE)] && $env(SIGNOFF_PHASE) ne {} ? $env(SIGNOFF_PHASE) : 0}]

# A whole number of cycles in the record keeps the tone on one bin.
set count 1024
set frequency [expr {$cycles * 10e6 / $count}]
set run [bench::whole sine 0 0 $count $amplitude $frequency $phase]

set fh [open [file join [bench::env DIR] sine.codes] w]
puts $fh [join [dict get $run codes] \n]
close $fh

puts [format "sndr_db = %.2f" [measure::sndr [dict get $run codes]]]
puts [format "fin_khz = %.3f" [expr {$frequency / 1e3}]]
puts [format "amplitude_fs = %.3f" $amplitude]
puts [format "phase_deg = %.1f" $phase]
