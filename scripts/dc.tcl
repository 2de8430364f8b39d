#!/usr/bin/env tclsh
# dc bench: the whole modulator on transistors from power-down release with a DC input, read after VALID.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts bench.tcl]

set dir     [bench::env DIR]
set vdd     [bench::env VDD]
set dvdd    [bench::env DVDD]
set dcin    [bench::env DCIN]
set corner  [bench::env CORNER]
set wake    [expr {[info exists env(SIGNOFF_WAKE)] ? $env(SIGNOFF_WAKE) : 0}]

# conversion record
set clocks_after_valid 96
set period 100e-9
set release 0.53e-6
set restart [expr {$wake ? $release + 4e-6 : $release}]
set tstop [expr {$restart + (33 + $clocks_after_valid + 2) * $period}]

set deck [file join $dir dc.sp]
set fh [open $deck w]
puts $fh "dc conversion at $corner, dcin = $dcin, wake = $wake"
puts $fh [bench::includes $root]
puts $fh [bench::sources $root $dcin $release $wake]
puts $fh "Xdut AVDD AVSS DVDD DVSS VINP VINN REFP REFN CLK PD Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID\
    T0 T1 T2 T3 T4 T5 T6 V2 scarp"
set vectors {clk valid y0 y1 y2 y3 y4 y5 y6 t0 t1 t2 t3 t4 t5 t6 v2 xdut.ckc xdut.p1d refp refn avdd dvdd
    i(vavdd) i(vdvdd) i(vrefp) i(vrefn)}
set names [lmap v $vectors {expr {[string match i(*) $v] ? $v : "v($v)"}}]
puts $fh ".option klu
.control
set num_threads=1
set xtrtol=7
save [join $names { }]
tran 0.2n $tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata [file join $dir dc.txt] [join $names { }]
.endc
.end"
close $fh

set started [clock milliseconds]
bench::ngspice $deck [file join $dir dc.log]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set clocks [expr {$tstop / $period}]
set fh [open [file join $dir dc.time] w]
puts $fh [format "%d clocks in %.1f s, %.2f s a clock" [expr {round($clocks)}] $seconds [expr {$seconds / $clocks}]]
close $fh

# codes after VALID
set record [measure::read_wrdata [file join $dir dc.txt] $names [expr {$tstop - 1e-9}]]
foreach name $names {
    dict set record [string map {v( {} ( {} ) {}} $name] [dict get $record $name]
}
set sampled [measure::clocked $record clk {y0 y1 y2 y3 y4 y5 y6 valid} $dvdd 50e-9]
if {$wake} {
    # only the clocks after the second release count
    set from [expr {[lsearch -bisect -real [dict get $sampled edges] $restart] + 1}]
    dict for {name values} $sampled {
        dict set sampled $name [lrange $values $from end]
    }
}
set codes [measure::codes $sampled {y0 y1 y2 y3 y4 y5 y6}]
set window [measure::after_valid $codes [dict get $sampled valid] $clocks_after_valid]
set first [measure::first_valid [dict get $sampled valid]]
set edges [dict get $sampled edges]
set t0 [lindex $edges $first]
set t1 [lindex $edges [expr {$first + $clocks_after_valid - 1}]]
set t1 [expr {$t1 + $period}]

set time [dict get $record time]
set vref [measure::reference $time [dict get $record refp] [dict get $record refn] $t0 $t1]
set err [measure::dc_error_pct $window $dcin]

# power from every supply and reference pin
set power 0.0
foreach {pin source} {avdd vavdd dvdd vdvdd refp vrefp refn vrefn} {
    set p {}
    foreach v [dict get $record $pin] i [dict get $record i$source] {
        lappend p [expr {-$v * $i}]
    }
    set power [expr {$power + [measure::average $time $p $t0 $t1]}]
}

# decision gap: last latch output crossing after each CK_CMP rise, against the next P1D rise
set margin [bench::decision_margin $record $dvdd $t0 $t1]

puts [format "err_pct = %.4f" $err]
puts [format "mean_fs = %.5f" [expr {[measure::triangular_mean $window] / 28.0}]]
puts [format "power_mw = %.4f" [expr {$power * 1e3}]]
puts [format "vref_v = %.5f" $vref]
puts [format "decision_margin_ns = %.3f" [expr {$margin * 1e9}]]
