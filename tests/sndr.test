# SNDR of synthetic code streams of known SNDR

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

# In-band noise is four tones of 0.014 codes on whole bins, each clear of
# the signal's bins, so with a 14-code sine the SNDR is
# 10 log10(14^2 / (4 * 0.014^2)) = 53.98 dB. Out of band, 30 tones off
# the bin grid rise as (2 sin(pi f/fs))^2 to about 8 codes rms; they are
# not periodic in the record and reach the band unless windowed. A
# second-order error-feedback rounding makes the stream integer codes and
# adds in-band noise about 25 dB below the tones.
set noise_tones {4 0.014 17 0.014 22 0.014 28 0.014}

proc known_sndr {amplitude} {
    global noise_tones
    set power 0.0
    foreach {bin a} $noise_tones {
        set power [expr {$power + $a * $a}]
    }
    return [expr {10.0 * log10($amplitude * $amplitude / $power)}]
}

proc stream {amplitude signal_bin {count 1024}} {
    global noise_tones
    set pi [expr {acos(-1.0)}]
    set codes {}
    set e1 0.0
    set e2 0.0
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {1.5 + $amplitude * sin(2 * $pi * $signal_bin * $n / $count + 0.3)}]
        foreach {bin a} $noise_tones {
            set v [expr {$v + $a * cos(2 * $pi * $bin * $n / $count + $bin)}]
        }
        for {set j 0} {$j < 30} {incr j} {
            set bin [expr {40.37 + 16 * $j}]
            set a [expr {0.8 * pow(2 * sin($pi * $bin / $count), 2)}]
            set v [expr {$v + $a * sin(2 * $pi * $bin * $n / $count + $pi * $j * $j / 30.0)}]
        }

        # y = v + (1 - z^-1)^2 e
        set target [expr {$v - 2 * $e1 + $e2}]
        set code [expr {round($target)}]
        set e2 $e1
        set e1 [expr {$code - $target}]
        if {abs($code) > 42} {
            error "stream: code $code outside +-42"
        }
        lappend codes $code
    }
    return $codes
}

# A sine 0.006 bin off the grid: near enough for the Hann sidelobes to stay
# 20 dB under the noise, far enough for a rectangular window to leak.
set full [stream 14 11.006]
set half [stream 7 11.006]

test sndr-5.1 {a stream of known SNDR reads within 0.5 dB} -body {
    set measured [::measure::sndr $full]
    list [expr {abs($measured - [known_sndr 14]) < 0.5}] [format %.2f $measured]
} -match glob -result {1 *}

test sndr-5.2 {the same stream without the window misses by more than 3 dB} -body {
    set measured [::measure::sndr $full 16 rect]
    list [expr {[known_sndr 14] - $measured > 3.0}] [format %.2f $measured]
} -match glob -result {1 *}

test sndr-5.3 {half the amplitude reads 6 dB less} -body {
    set drop [expr {[::measure::sndr $full] - [::measure::sndr $half]}]
    list [expr {abs($drop - 20 * log10(2)) < 0.5}] [format %.2f $drop]
} -match glob -result {1 *}

test sndr-5.4 {half the amplitude reads its own known SNDR} -body {
    expr {abs([::measure::sndr $half] - [known_sndr 7]) < 0.5}
} -result 1

test sndr-5.5 {a sine on a whole bin reads within 0.5 dB} -body {
    expr {abs([::measure::sndr [stream 14 13]] - [known_sndr 14]) < 0.5}
} -result 1

test sndr-5.6 {the codes are integers within +-42} -body {
    set bad 0
    foreach code $full {
        if {![string is integer -strict $code] || abs($code) > 42} {
            incr bad
        }
    }
    set bad
} -result 0

test sndr-5.7 {peak over amplitudes, in both orders} -setup {
    set records [list $half [stream 10.5 11.006] $full]
} -body {
    set expected [::measure::sndr $full]
    list [expr {[::measure::sndr_peak $records] == $expected}] \
        [expr {[::measure::sndr_peak [lreverse $records]] == $expected}]
} -result {1 1}

test sndr-5.8 {a record that does not fill whole bands fails} -body {
    ::measure::sndr [lrange $full 0 1000]
} -returnCodes error -result {sndr: 1001 samples is not a multiple of 2*osr = 32}

test sndr-5.9 {an unknown window fails} -body {
    ::measure::sndr $full 16 blackman
} -returnCodes error -result {sndr: unknown window blackman}

test sndr-5.10 {a constant record has no signal} -body {
    ::measure::sndr [lrepeat 1024 3]
} -returnCodes error -result {sndr: no signal in band}

test sndr-6.1 {a long record read as pooled records of 1024: repeats read as one} -body {
    expr {abs([::measure::sndr_pooled [concat $full $full $full] 1024] - [::measure::sndr $full]) < 1e-9}
} -result 1

test sndr-6.2 {pooled records sum powers, not decibels} -body {
    lassign [::measure::sndr_powers $full] s1 n1
    lassign [::measure::sndr_powers $half] s2 n2
    set expected [expr {10.0 * log10(($s1 + $s2) / ($n1 + $n2))}]
    expr {abs([::measure::sndr_pooled [concat $full $half] 1024] - $expected) < 1e-9}
} -result 1

test sndr-6.3 {a record that is not whole records fails} -body {
    ::measure::sndr_pooled [concat $full [lrange $full 0 511]] 1024
} -returnCodes error -result {sndr_pooled: 1536 samples is not a whole number of records of 1024}

test sndr-6.4 {the powers without the window miss the known SNDR, as sndr does} -body {
    # the known stream's out-of-band tones reach the band without the window
    lassign [::measure::sndr_powers $full 16 rect] s n
    expr {abs(10.0 * log10($s / $n) - [known_sndr 14]) > 3.0}
} -result 1

test sndr-5.11 {no records have no peak} -body {
    ::measure::sndr_peak {}
} -returnCodes error -result {sndr_peak: no records}

cleanupTests
