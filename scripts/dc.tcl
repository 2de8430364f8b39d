#!/usr/bin/env tclsh
# dc bench: the whole modulator on transistors from power-down release with a DC input, read after VALID.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]

set dvdd    [bench::env DVDD]
set dcin    [bench::env DCIN]
set wake    [expr {[info exists env(SIGNOFF_WAKE)] ? $env(SIGNOFF_WAKE) : 0}]

# conversion record
set run [bench::whole dc $dcin $wake 96]
dict with run {}

set time [dict get $record time]
set vref [measure::reference $time [dict get $record refp] [dict get $record refn] $t0 $t1]
set err [measure::dc_error_pct $codes $dcin]

# power from every supply and reference pin
set power 0.0
foreach {pin source} {avdd vavdd dvdd vdvdd refp vrefp refn vrefn} {
    set p {}
    foreach v [dict get $record $pin] i [dict get $record i$source] {
        lappend p [expr {-$v * $i}]
    }
    set power [expr {$power + [measure::average $time $p $t0 $t1]}]
}

# integrators released on a falling CLK edge, and never reset again
set released [measure::release $time [dict get $record xdut.rst] [dict get $record clk] [expr {$dvdd / 2.0}] $restart]

# decision gap: last latch output crossing after each CK_CMP rise, against the next P1D rise
set margin [bench::decision_margin $record $dvdd $t0 $t1]

# bottom-plate order at the integrators' pins: P1D (input switches) and P2D (DAC switches, through
# dacdrv) start to open only after P1 and P2 have turned the top-plate switches off
set sample_lag [measure::phase_lag $time [dict get $record xdut.p1] [dict get $record xdut.p1d] $dvdd $t0 $t1]
set dac_lag [measure::phase_lag $time [dict get $record xdut.p2] [dict get $record xdut.p2d] $dvdd $t0 $t1]

puts [format "err_pct = %.4f" $err]
puts [format "mean_fs = %.5f" [expr {[measure::triangular_mean $codes] / 28.0}]]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "vref_v = %.5f" $vref]
puts [format "decision_margin_ns = %.3f" [expr {$margin * 1e9}]]
puts [format "release_ns = %.3f" [expr {[dict get $released delay] * 1e9}]]
puts [format "resets = %d" [dict get $released resets]]
puts [format "sample_lag_ns = %.3f" [expr {$sample_lag * 1e9}]]
puts [format "dac_lag_ns = %.3f" [expr {$dac_lag * 1e9}]]
