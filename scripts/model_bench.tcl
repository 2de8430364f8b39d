#!/usr/bin/env tclsh
# model bench: block runs at this corner and seed give the model's parameters; the model then runs
# an amplitude sweep and the peak in-band SNDR is read with the Hann window and bins of the
# measurement code. Without mismatch the same sweep also runs with stage 2 ideal, and the bench
# prints what stage 2 costs of the peak.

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

# The sweeps, each at every amplitude: the pooled SNDR at each amplitude into sweepTAG.txt, and
# for each tag the peak as {amplitude sndr s_max} and the list of SNDR at the amplitudes. The runs go
# one after another, so that the run folder keeps to one core.
proc sweeps {vvp dir tags files amplitudes records length} {
    set peaks {}
    set curves {}
    set tables {}
    foreach tag $tags {
        dict set peaks $tag {}
        set table [open [file join $dir sweep$tag.txt] w]
        puts $table "# amplitude_fs sndr_db s_max"
        dict set tables $tag $table
    }
    set clocks 0
    set seconds 0.0
    foreach amp $amplitudes {
        set runs {}
        foreach tag $tags file $files {
            lappend runs [model::run $vvp $file [file join $dir codes${tag}_$amp.txt] \
                [expr {$records * $length}] 0 $amp]
        }
        foreach tag $tags run $runs {
            set sndr [measure::sndr_pooled [dict get $run codes] $length]
            dict lappend curves $tag $sndr
            puts [dict get $tables $tag] [format "%.3f %.3f %.4f" $amp $sndr [dict get $run s_max]]
            set peak [dict get $peaks $tag]
            if {$peak eq {} || $sndr > [lindex $peak 1]} {
                dict set peaks $tag [list $amp $sndr [dict get $run s_max]]
            }
            # the ideal sweep's codes are not read again (doc/plots.py reads the measured sweep's)
            if {$tag ne {}} {
                file delete [file join $dir codes${tag}_$amp.txt]
            }
        }
        # clocks a second of one run
        incr clocks [expr {$records * $length}]
        set seconds [expr {$seconds + [dict get [lindex $runs 0] seconds]}]
    }
    dict for {tag table} $tables {
        close $table
    }
    return [list $peaks $curves [expr {$clocks / $seconds}]]
}

# What stage 2 costs (the review of the plan for OTA2's cut): the same sweep with stage 2 ideal
# (integ2's drawn ratios, OTA2 of infinite gain and complete settling, no stage-2 comparator
# offset), stage 1 and the reference as measured, beside the measured sweep. The ideal sweep's
# peak less the measured one is printed (stage2_peak_loss_db), but it scatters: the 64 records
# of one amplitude read about 57.8 to 63.8 dB each, so a pooled figure carries about 0.2 dB of
# chance and the difference of two about 0.3 dB; with the design's stage 2 the peak loss read
# -0.27, +0.36 and -0.22 dB at tt, ss_cold and ff_hot (model bench at commit 0e7b8ff), where a
# negative loss is chance alone. The row reads the loss averaged over the sweep's ten amplitudes (stage2_loss_db), each pooled,
# which divides that chance by about three. Its row reads the runs without mismatch, at every
# corner, and only those run the ideal sweep: a sweep costs about a minute of one core, and the
# 15 mismatch runs would add 15 of them.
set tags [list {}]
set files [list $params]
set mismatch [params::mismatch [bench::env HEADER]]
if {!$mismatch} {
    set ideal [file join $dir model_ideal2.params]
    params::write $ideal [params::ideal_stage2 $fields] " at [params::label [bench::env HEADER]], stage 2 ideal"
    lappend tags _ideal2
    lappend files $ideal
}
lassign [sweeps $vvp $dir $tags $files $amplitudes $records $length] peaks curves rate
set peak [dict get $peaks {}]

puts [format "sndr_peak_db = %.3f" [lindex $peak 1]]
puts [format "peak_amp_fs = %.3f" [lindex $peak 0]]
puts [format "s_max = %.4f" [lindex $peak 2]]
puts [format "model_clocks_per_s = %.0f" $rate]
foreach name {mu mu2 settle1 settle2 gs2 gd2 gf2 vref offv2} {
    puts [format "param_%s = %.6g" $name [dict get $fields $name]]
}
if {!$mismatch} {
    set ideal_peak [dict get $peaks _ideal2]
    puts [format "sndr_peak_ideal2_db = %.3f" [lindex $ideal_peak 1]]
    puts [format "peak_amp_ideal2_fs = %.3f" [lindex $ideal_peak 0]]
    puts [format "stage2_peak_loss_db = %.3f" [expr {[lindex $ideal_peak 1] - [lindex $peak 1]}]]
    set sum 0.0
    foreach ideal_sndr [dict get $curves _ideal2] sndr [dict get $curves {}] {
        set sum [expr {$sum + $ideal_sndr - $sndr}]
    }
    puts [format "stage2_loss_db = %.3f" [expr {$sum / [llength $amplitudes]}]]
}
