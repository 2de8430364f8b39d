#!/usr/bin/env tclsh
# dc bench: the whole modulator on transistors from power-down release with a DC input, read after
# VALID; then the model at this corner and input, with parameters from block runs at this corner.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]
source [file join $root scripts params.tcl]
source [file join $root scripts model.tcl]

set dir     [bench::env DIR]
set dvdd    [bench::env DVDD]
set dcin    [bench::env DCIN]
set wake    [expr {[info exists env(SIGNOFF_WAKE)] ? $env(SIGNOFF_WAKE) : 0}]
set count   96

# conversion record
# A nominal run has no mismatch, equal supplies and no wake-up. At zero input a nominal run converts
# twice, from two start states that differ only before the release: every comparator latch held low
# at the operating point (this record, which the figures below read), then every one held high
# (dc_high); the power manager reads the DC value, so both must read the same (the plan's budget:
# within 0.1 % FS at 0 FS). The typical corner's transfer row runs there, so its run serves both
# rows and no run of its own repeats the low start.
set nominal [expr {!$wake && ![params::mismatch [bench::env HEADER]] && [bench::env VDD] == $dvdd}]
set start [expr {$dcin == 0 && $nominal}]
if {$start} {
    set run [bench::whole dc $dcin $wake $count 0 1e5 0 [bench::latch_preset 0 [bench::env VDD]]]
} else {
    set run [bench::whole dc $dcin $wake $count]
}
dict with run {}

set time [dict get $record time]
set vref [measure::reference $time [dict get $record refp] [dict get $record refn] $t0 $t1]
set err [measure::dc_error_pct $codes $dcin]
set mean [expr {[measure::triangular_mean $codes] / 28.0}]

# power from every supply and reference pin, and each pin's mean current into the macro
set power 0.0
set currents {}
foreach {pin source} {avdd vavdd dvdd vdvdd refp vrefp refn vrefn} {
    set p {}
    foreach v [dict get $record $pin] i [dict get $record i$source] {
        lappend p [expr {-$v * $i}]
    }
    set power [expr {$power + [measure::average $time $p $t0 $t1]}]
    dict set currents $pin [expr {-[measure::average $time [dict get $record i$source] $t0 $t1]}]
}

# integrators released on a falling CLK edge, and never reset again
set released [measure::release $time [dict get $record xdut.rst] [dict get $record clk] [expr {$dvdd / 2.0}] $restart]

# decision gap: last comparator output crossing after each CK_CMP rise, against the next P1D rise
set margin [bench::decision_margin $record [bench::env VDD] $dvdd $t0 $t1]

# bottom-plate order at the integrators' pins: P1D (input switches) and P2D (DAC switches, through
# dacdrv) start to open only after P1 and P2 have turned the top-plate switches off
set sample_lag [measure::phase_lag $time [dict get $record xdut.p1] [dict get $record xdut.p1d] $dvdd $t0 $t1]
set dac_lag [measure::phase_lag $time [dict get $record xdut.p2] [dict get $record xdut.p2d] $dvdd $t0 $t1]

# The second stage following the first stage's error (D3): at each falling CLK edge of the window,
# u1 as integ2 holds it at the end of P1 and the codes decided at the rising edge before it, which
# the integration that follows uses.
set bits [measure::clocked $record clk {t0 t1 t2 t3 t4 t5 t6 v2} $dvdd 50e-9]
set window {}
foreach edge [dict get $bits edges] {
    lappend window [expr {$edge >= $t0 - 1e-9 && $edge < $t1 - 1e-9}]
}
set u1 {}
set ones {}
set v2 {}
set falls {}
set n 0
foreach edge [dict get $bits edges] in $window {
    if {$in} {
        lappend falls [expr {$edge + 50e-9}]
        set k 0
        foreach b {t0 t1 t2 t3 t4 t5 t6} {
            incr k [lindex [dict get $bits $b] $n]
        }
        lappend ones $k
        lappend v2 [lindex [dict get $bits v2] $n]
    }
    incr n
}
set u1p [measure::sample_at $time [dict get $record xdut.u1p] $falls]
set u1n [measure::sample_at $time [dict get $record xdut.u1n] $falls]
set u1 [lmap p $u1p m $u1n {expr {$p - $m}}]
set spread [measure::stage2_spread $u1 $ones $v2 $vref]

# the first codes after VALID at a stage-1 end code with no stage-2 step (D4)
set end_run [measure::end_run $codes]

puts [format "err_pct = %.4f" $err]
puts [format "mean_fs = %.5f" $mean]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "vref_v = %.5f" $vref]
dict for {pin current} $currents {
    puts [format "i_%s_ua = %.3f" $pin [expr {$current * 1e6}]]
}
puts [format "decision_margin_ns = %.3f" [expr {$margin * 1e9}]]
puts [format "release_ns = %.3f" [expr {[dict get $released delay] * 1e9}]]
puts [format "resets = %d" [dict get $released resets]]
puts [format "sample_lag_ns = %.3f" [expr {$sample_lag * 1e9}]]
puts [format "dac_lag_ns = %.3f" [expr {$dac_lag * 1e9}]]
puts [format "stage2_spread = %.3f" $spread]
puts [format "end_run = %d" $end_run]

if {$start} {
    set high [bench::whole dc_high $dcin $wake $count 0 1e5 0 [bench::latch_preset 1 [bench::env VDD]]]
    set high_mean [expr {[measure::triangular_mean [dict get $high codes]] / 28.0}]
    puts [format "start_low_fs = %.5f" $mean]
    puts [format "start_high_fs = %.5f" $high_mean]
    puts [format "start_gap_pct = %.4f" [expr {100.0 * abs($high_mean - $mean)}]]
}

# The model at this corner and input. Its parameters come from the block decks run here with this
# run's header (corner, seed) and netlist, and its reference is the one this run measured at the
# pins (R5). The model has no wake-up sequence of its own, so a wake-up run prints no gap; a run
# with mismatch or with the supplies apart prints none either, because no row reads it there and
# the block runs, one after another, would add about two minutes of one core to each run; nor does
# a run at another input than plus or minus half of full scale, where the specification compares
# the two.
set half_scale [expr {abs(abs($dcin) - 0.5) < 1e-9}]
if {$half_scale && $nominal} {
    lassign [params::collect $root [params::listed [bench::env NETLIST]]] fields figures
    dict set fields vref $vref
    set params [file join $dir model.params]
    params::write $params $fields " at [params::label [bench::env HEADER]], with the reference of this dc run"
    set vvp [model::compile $root $dir]
    set modelled [model::run $vvp $params [file join $dir model.codes] $count $dcin 0]
    set model_mean [expr {[measure::triangular_mean [dict get $modelled codes]] / 28.0}]
    set gap [expr {100.0 * ($model_mean - $mean)}]
    puts [format "model_mean_fs = %.5f" $model_mean]
    puts [format "gap_signed_pct = %.4f" $gap]
    puts [format "gap_pct = %.4f" [expr {abs($gap)}]]
}
