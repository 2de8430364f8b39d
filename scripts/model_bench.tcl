#!/usr/bin/env tclsh
# model bench: block runs at this corner and seed give the model's parameters; the model then runs
# an amplitude sweep and the peak in-band SNDR is read with the Hann window and bins of the
# measurement code.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

set dir [bench::env DIR]

# the cells the netlist defines, whose own files the block decks must not include again
set listed [params::listed [bench::env NETLIST]]

lassign [params::collect $root $listed] fields figures
set params [file join $dir model.params]
params::write $params $fields " at [params::label [bench::env HEADER]]"

# Sweep: a sine of 11 cycles in 1024 clocks (107.4 kHz), 64 records of 1024 clocks each, read one by
# one and pooled. One 1024-clock record of the ideal loop at 0.7 FS reads 57.8 to 63.8 dB over the
# 64 records of such a run; the pooled figure averages that scatter away.
# The amplitudes run from -12 dBFS to full scale.
set records 64
set length 1024
set amplitudes {0.25 0.5 0.63 0.7 0.79 0.84 0.89 0.94 0.97 1.0}

set vvp [model::compile $root $dir]
set peak {}
set clocks 0
set seconds 0.0
set table [open [file join $dir sweep.txt] w]
puts $table "# amplitude_fs sndr_db s_max"
foreach amp $amplitudes {
    set run [model::run $vvp $params [file join $dir codes_$amp.txt] [expr {$records * $length}] 0 $amp]
    set sndr [measure::sndr_pooled [dict get $run codes] $length]
    puts $table [format "%.3f %.3f %.4f" $amp $sndr [dict get $run s_max]]
    if {$peak eq {} || $sndr > [lindex $peak 1]} {
        set peak [list $amp $sndr [dict get $run s_max]]
    }
    incr clocks [expr {$records * $length}]
    set seconds [expr {$seconds + [dict get $run seconds]}]
}
close $table

puts [format "sndr_peak_db = %.3f" [lindex $peak 1]]
puts [format "peak_amp_fs = %.3f" [lindex $peak 0]]
puts [format "s_max = %.4f" [lindex $peak 2]]
puts [format "model_clocks_per_s = %.0f" [expr {$clocks / $seconds}]]
foreach name {mu settle1 gs2 gd2 gf2 vref offv2} {
    puts [format "param_%s = %.6g" $name [dict get $fields $name]]
}
