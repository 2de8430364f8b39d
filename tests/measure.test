# Records, clocked sampling, DC figures and worst-corner picks

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    measure-test-[pid]]
file mkdir $scratch

# helpers

# Writes rows as wrdata does with wr_singlescale and wr_vecnames.
proc write_record {file names rows} {
    set channel [open $file w]
    set header ""
    foreach name [list time {*}$names] {
        append header [format " %-15s" $name]
    }
    puts $channel $header
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " % .8e " $value]
        }
        puts $channel $line
    }
    close $channel
}

# Piecewise-linear level with 1 ns ramps; changes is a list of
# {start value} pairs in time order.
proc level {t initial changes} {
    set value $initial
    foreach {start target} $changes {
        if {$t >= $start + 1e-9} {
            set value $target
        } elseif {$t > $start} {
            return [expr {$value + ($target - $value) * ($t - $start) / 1e-9}]
        } else {
            break
        }
    }
    return $value
}

# A clocked record: 100 ns clock rising from 50 ns (mid level at 50.5 ns),
# codes launched 2 ns after each rising edge, VALID launched at edge 5.
set dvdd 1.8
set launched {5 0 1 -1 27 -28 42 -42 13 -13 21 -21 7 -7 35 -35 2 -2 40 -40}
set bit_names {v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6)}

proc clocked_record {file} {
    global dvdd launched bit_names
    set clock {}
    for {set k 0} {$k < 20} {incr k} {
        lappend clock [expr {50e-9 + $k * 100e-9}] $dvdd [expr {100e-9 + $k * 100e-9}] 0.0
    }
    set bits {}
    for {set i 0} {$i < 7} {incr i} {
        set changes {}
        set k 0
        foreach code $launched {
            lappend changes [expr {52e-9 + $k * 100e-9}] \
                [expr {(($code & 127) >> $i) & 1 ? $dvdd : 0.0}]
            incr k
        }
        lappend bits $changes
    }
    set valid [list 552e-9 $dvdd]
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 0.5e-9}]
        set row [list $t [level $t 0.0 $clock]]
        foreach changes $bits {
            lappend row [level $t 0.0 $changes]
        }
        lappend row [level $t 0.0 $valid]
        lappend rows $row
    }
    write_record $file [list v(clk) {*}$bit_names v(valid)] $rows
}
clocked_record [file join $scratch clocked.txt]

proc read_clocked {} {
    global scratch bit_names
    return [::measure::read_wrdata [file join $scratch clocked.txt] \
        [list v(clk) {*}$bit_names v(valid)] 2e-6]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Bit lists for codes, least significant first.
proc bits_of {codes} {
    global bit_names
    set samples {}
    for {set i 0} {$i < 7} {incr i} {
        set bits {}
        foreach code $codes {
            lappend bits [expr {(($code & 127) >> $i) & 1}]
        }
        dict set samples [lindex $bit_names $i] $bits
    }
    return $samples
}

# Ideal 1-1 MASH at interstage gain 4: y = 4(2k[n-1] - 7) + 7(v2[n] - v2[n-1]).
proc ideal_mash {x count} {
    set w1 0.0
    set w2 0.0
    set k_previous 4
    set v2_previous 1
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set k 0
        foreach threshold {-6 -4 -2 0 2 4 6} {
            if {$w1 > $threshold / 7.0} {
                incr k
            }
        }
        set v1 [expr {(2 * $k - 7) / 7.0}]
        set v2 [expr {$w2 >= 0 ? 1 : -1}]
        lappend codes [expr {4 * (2 * $k_previous - 7) + 7 * ($v2 - $v2_previous)}]
        set w2 [expr {$w2 + 4 * ($w1 - $v1) - $v2}]
        set w1 [expr {$w1 + $x - $v1}]
        set k_previous $k
        set v2_previous $v2
    }
    return $codes
}

# reader

test reader-1.1 {a record reads back by name, case aside} -body {
    set record [::measure::read_wrdata [file join $cases good.txt] {V(CLK) v(y0)} 150e-9]
    list [dict keys $record] [dict get $record time] [dict get $record V(CLK)] \
        [lindex [dict get $record v(y0)] 2]
} -result {{time V(CLK) v(y0)} {0.00000000e+00 5.00000000e-08 1.00000000e-07 1.50000000e-07}\
    {0.00000000e+00 9.00000000e-01 1.80000000e+00 1.80000000e+00} -2.50000000e-03}

test reader-1.2 {a missing file fails} -body {
    ::measure::read_wrdata [file join $cases absent.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*absent.txt: no such readable file}

test reader-1.3 {a header without a requested vector fails} -body {
    ::measure::read_wrdata [file join $cases good.txt] {v(clk) v(y1) v(valid)} 150e-9
} -returnCodes error -match glob -result {*good.txt:1: header lacks v(y1), v(valid)}

test reader-1.4 {a record without a header fails} -body {
    ::measure::read_wrdata [file join $cases no_header.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*no_header.txt:1: no vector-name header*}

test reader-1.5 {a record with a time column per vector fails} -body {
    ::measure::read_wrdata [file join $cases two_scales.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*two_scales.txt:1: more than one time column*}

test reader-1.6 {a short row fails, naming its line} -body {
    ::measure::read_wrdata [file join $cases short_row.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*short_row.txt:3: 2 fields, expected 3}

test reader-1.7 {a garbled number fails, naming its line} -body {
    ::measure::read_wrdata [file join $cases bad_field.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*bad_field.txt:4: field "1.8000x000e+00" is not a number}

test reader-1.8 {nan is not a number} -body {
    ::measure::read_wrdata [file join $cases nan_field.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*nan_field.txt:3: field "nan" is not a number}

test reader-1.9 {a time that does not increase fails} -body {
    ::measure::read_wrdata [file join $cases time_backwards.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*time_backwards.txt:4: time 5.00000000e-08 does not increase*}

test reader-1.10 {a truncated record fails} -body {
    ::measure::read_wrdata [file join $cases truncated.txt] {v(clk) v(y0)} 150e-9
} -returnCodes error -match glob -result {*truncated.txt: record ends at 1.00000000e-07 s, before the required 150e-9 s (truncated)}

test reader-1.11 {a record cut inside a row fails} -body {
    ::measure::read_wrdata [file join $cases cut_mid_row.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*cut_mid_row.txt:4: 2 fields, expected 3}

test reader-1.12 {an empty file fails} -body {
    ::measure::read_wrdata [file join $cases empty.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*empty.txt: empty record}

test reader-1.13 {a header with no rows fails} -setup {
    write_record [file join $scratch header_only.txt] {v(clk)} {}
} -body {
    ::measure::read_wrdata [file join $scratch header_only.txt] {v(clk)} 0
} -returnCodes error -match glob -result {*header_only.txt: no data rows}

test reader-1.14 {a record that reaches the end time in print precision reads} -body {
    set record [read_clocked]
    list [llength [dict get $record time]] [lindex [dict get $record time] end]
} -result {4001 2.00000000e-06}

# clocked sampling

test sampling-2.1 {rising edges are the clock's mid-level crossings} -body {
    set record [read_clocked]
    set edges [::measure::rising_edges [dict get $record time] [dict get $record v(clk)] 0.9]
    set errors {}
    set k 0
    foreach edge $edges {
        if {![near $edge [expr {50.5e-9 + $k * 100e-9}] 1e-12]} {
            lappend errors $k $edge
        }
        incr k
    }
    list [llength $edges] $errors
} -result {20 {}}

test sampling-2.2 {codes sampled 60 ns after each rising edge are the launched codes} -body {
    set samples [::measure::clocked [read_clocked] v(clk) [list {*}$bit_names v(valid)] $dvdd 60e-9]
    set codes [::measure::codes $samples $bit_names]
    list [llength [dict get $samples edges]] [expr {$codes eq [lrange $launched 0 18]}] $codes
} -result [list 19 1 [lrange $launched 0 18]]

test sampling-2.3 {the first valid clock is rising edge 5} -body {
    set samples [::measure::clocked [read_clocked] v(clk) {v(valid)} $dvdd 30e-9]
    set first [::measure::first_valid [dict get $samples v(valid)]]
    list $first [near [lindex [dict get $samples edges] $first] 550.5e-9 1e-12]
} -result {5 1}

test sampling-2.4 {codes after the valid flag start at edge 5 and keep their count} -body {
    set samples [::measure::clocked [read_clocked] v(clk) [list {*}$bit_names v(valid)] $dvdd 30e-9]
    ::measure::after_valid [::measure::codes $samples $bit_names] [dict get $samples v(valid)] 4
} -result {-28 42 -42 13}

test sampling-2.5 {too few codes after the valid flag fail} -body {
    set samples [::measure::clocked [read_clocked] v(clk) [list {*}$bit_names v(valid)] $dvdd 30e-9]
    ::measure::after_valid [::measure::codes $samples $bit_names] [dict get $samples v(valid)] 96
} -returnCodes error -result {after_valid: 15 values after the valid flag, 96 needed}

test sampling-2.6 {a falling-edge reading shifts the codes, so 2.2 would catch it} -body {
    set record [read_clocked]
    set inverted {}
    foreach v [dict get $record v(clk)] {
        lappend inverted [expr {$dvdd - $v}]
    }
    dict set record v(clkb) $inverted
    set samples [::measure::clocked $record v(clkb) $bit_names $dvdd 60e-9]
    set codes [::measure::codes $samples $bit_names]
    list [expr {$codes eq [lrange $launched 0 [llength $codes]-1]}] \
        [expr {$codes eq [lrange $launched 1 [llength $codes]]}]
} -result {0 1}

test sampling-2.7 {a sample on a transition fails} -body {
    ::measure::clocked [read_clocked] v(clk) $bit_names $dvdd 2e-9
} -returnCodes error -match glob -result {v(y0) at 5.25* s is 0.* V, not a logic level}

test sampling-2.8 {a valid flag that never rises fails} -body {
    ::measure::first_valid {0 0 0 0}
} -returnCodes error -result {first_valid: valid never goes high}

test sampling-2.9 {hand-worked two's-complement codes} -body {
    # -28 is 1100100 and 27 is 0011011, Y6 first
    set samples [dict create]
    foreach name $bit_names bits {{0 1 0 0 1 1 0} {0 1 1 0 1 0 1} {1 0 1 0 1 0 0}
        {0 1 0 0 1 0 1} {0 1 1 0 1 0 0} {1 0 0 0 1 0 1} {1 0 1 0 1 0 0}} {
        dict set samples $name $bits
    }
    ::measure::codes $samples $bit_names
} -result {-28 27 -42 0 -1 1 42}

test sampling-2.10 {codes with the sign bit taken as an ordinary bit read wrong} -body {
    # the same bits as 2.9, decoded with y6 and y0 swapped
    set samples [bits_of {-28 27 -42 0 1 42}]
    set swapped [lreplace $bit_names 0 0 v(y6)]
    set swapped [lreplace $swapped 6 6 v(y0)]
    ::measure::codes $samples $swapped 64
} -result {37 -38 23 0 -64 42}

test sampling-2.11 {a code outside +-42 fails} -body {
    ::measure::codes [bits_of {3 43}] $bit_names
} -returnCodes error -result {codes: code 43 at clock 1 lies outside +-42}

test sampling-2.12 {interpolated samples} -body {
    ::measure::sample_at {0 1 3} {0 10 30} {0 0.5 2 3}
} -result {0.0 5.0 20.0 30.0}

test sampling-2.13 {a sample past the record fails} -body {
    ::measure::sample_at {0 1 3} {0 10 30} {3.5}
} -returnCodes error -match glob -result {sample_at: time 3.5 outside the record*}

# DC figures


# integrator release: clock rising at 50 ns + k*100 ns and falling 50 ns later, rst from 1.8 V
proc release_record {rst_changes} {
    set time {}
    set clock {}
    set rst {}
    for {set t 0.0} {$t < 1.2e-6} {set t [expr {$t + 0.25e-9}]} {
        lappend time $t
        set changes {}
        for {set k 0} {$k < 12} {incr k} {
            lappend changes [expr {50e-9 + $k * 100e-9}] 1.8 [expr {100e-9 + $k * 100e-9}] 0.0
        }
        lappend clock [level $t 0.0 $changes]
        lappend rst [level $t 1.8 $rst_changes]
    }
    list $time $rst $clock
}

test release-2.14 {a release 1.5 ns after a falling clock edge, no reset after it} -body {
    lassign [release_record {601.5e-9 0.0}] time rst clock
    set result [::measure::release $time $rst $clock 0.9 300e-9]
    list [format %.2f [expr {[dict get $result delay] * 1e9}]] [dict get $result resets]
} -result {1.50 0}

test release-2.15 {a release on the rising edge reads half a period late} -body {
    lassign [release_record {551.5e-9 0.0}] time rst clock
    format %.2f [expr {[dict get [::measure::release $time $rst $clock 0.9 300e-9] delay] * 1e9}]
} -result {51.50}

test release-2.16 {a one-clock reset after the release counts once} -body {
    lassign [release_record {601.5e-9 0.0 801.5e-9 1.8 901.5e-9 0.0}] time rst clock
    dict get [::measure::release $time $rst $clock 0.9 300e-9] resets
} -result 1

test release-2.17 {a fall before the power-down release is not the release} -body {
    lassign [release_record {201.5e-9 0.0 401.5e-9 1.8 701.5e-9 0.0}] time rst clock
    set result [::measure::release $time $rst $clock 0.9 300e-9]
    list [format %.2f [expr {[dict get $result delay] * 1e9}]] [dict get $result resets]
} -result {1.50 0}

test release-2.18 {rst that never falls fails} -body {
    lassign [release_record {}] time rst clock
    ::measure::release $time $rst $clock 0.9 300e-9
} -returnCodes error -result {release: rst never falls after 3e-07 s}

# sampling order: two phases high from 0 to 40 ns + k*100 ns, 1 ns ramps; late falls d ns after early
proc phase_record {d} {
    set time {}
    set early {}
    set late {}
    for {set t 0.0} {$t < 1.0e-6} {set t [expr {$t + 0.1e-9}]} {
        lappend time $t
        set e {}
        set l {}
        for {set k 0} {$k < 10} {incr k} {
            lappend e [expr {40e-9 + $k * 100e-9}] 0.0 [expr {90e-9 + $k * 100e-9}] 1.8
            lappend l [expr {40e-9 + $d * 1e-9 + $k * 100e-9}] 0.0 [expr {92e-9 + $k * 100e-9}] 1.8
        }
        lappend early [level $t 1.8 $e]
        lappend late [level $t 1.8 $l]
    }
    list $time $early $late
}

test phase-2.19 {the late phase starts to fall 0.7 ns after the early one is off} -body {
    lassign [phase_record 1.5] time early late
    format %.2f [expr {[::measure::phase_lag $time $early $late 1.8 200e-9 800e-9] * 1e9}]
} -result {0.70}

test phase-2.20 {a late phase that falls first gives a negative lag} -body {
    lassign [phase_record -0.3] time early late
    format %.2f [expr {[::measure::phase_lag $time $early $late 1.8 200e-9 800e-9] * 1e9}]
} -result {-1.10}

test phase-2.21 {no fall of the early phase in the window fails} -body {
    lassign [phase_record 1.5] time early late
    ::measure::phase_lag $time $early $late 1.8 950e-9 990e-9
} -returnCodes error -match glob -result {phase_lag: no fall of the early phase*}

test release-2.19 {unequal lists fail} -body {
    ::measure::release {0 1 2} {1.8 1.8 0} {0 0} 0.9 0.5
} -returnCodes error -result {release: lists of unequal length}
test dc-3.1 {triangular mean, N = 4: weights 1 2 2 1} -body {
    ::measure::triangular_mean {0 0 0 6}
} -result 1.0

test dc-3.2 {triangular mean, N = 5: weights 1 2 3 2 1} -body {
    list [::measure::triangular_mean {9 0 0 0 0}] [::measure::triangular_mean {0 0 3 0 0}] \
        [::measure::triangular_mean {1 2 3 4 5}]
} -result {1.0 1.0 3.0}

test dc-3.3 {triangular mean, N = 96: end weight 1, middle weight 48, of 2352} -body {
    set end [lrepeat 96 0]
    lset end 0 2352
    set middle [lrepeat 96 0]
    lset middle 47 2352
    set next [lrepeat 96 0]
    lset next 48 2352
    list [::measure::triangular_mean $end] [::measure::triangular_mean $middle] \
        [::measure::triangular_mean $next]
} -result {1.0 48.0 48.0}

test dc-3.4 {an empty list has no mean} -body {
    ::measure::triangular_mean {}
} -returnCodes error -result {triangular_mean: no values}

test dc-3.5 {DC error in percent of full scale, codes of FS/28} -body {
    list [::measure::dc_error_pct [lrepeat 96 14] 0.5] \
        [format %.4f [::measure::dc_error_pct [lrepeat 96 15] 0.5]] \
        [format %.4f [::measure::dc_error_pct [lrepeat 96 -7] -0.5]]
} -result {0.0 3.5714 25.0000}

test dc-3.6 {the ideal loop meets 1 % at +-0.5 FS over 96 clocks} -body {
    set errors {}
    foreach x {0.5 -0.5} {
        set codes [lrange [ideal_mash $x 128] 32 127]
        lappend errors [expr {[::measure::dc_error_pct $codes $x] < 0.1}]
    }
    set errors
} -result {1 1}

test dc-3.7 {a reversed reference makes the loop digitise -x: the error is large} -body {
    # every on-chip level scales with V(REFP) - V(REFN)
    set codes [lrange [ideal_mash -0.5 128] 32 127]
    expr {[::measure::dc_error_pct $codes 0.5] > 90}
} -result 1

proc reference_record {file refp refn} {
    set rows {}
    for {set step 0} {$step <= 200} {incr step} {
        set t [expr {$step * 10e-9}]
        set ripple [expr {0.002 * sin(2 * acos(-1) * $t / 100e-9)}]
        lappend rows [list $t [expr {$refp + $ripple}] [expr {$refn - $ripple}]]
    }
    write_record $file {v(refp) v(refn)} $rows
}

test dc-3.8 {on-chip reference over whole ripple periods} -body {
    reference_record [file join $scratch reference.txt] 1.2995 0.5005
    set record [::measure::read_wrdata [file join $scratch reference.txt] {v(refp) v(refn)} 2e-6]
    format %.6f [::measure::reference [dict get $record time] [dict get $record v(refp)] \
        [dict get $record v(refn)] 1e-6 2e-6]
} -result 0.799000

test dc-3.9 {a reversed reference polarity fails} -body {
    reference_record [file join $scratch reversed.txt] 0.5005 1.2995
    set record [::measure::read_wrdata [file join $scratch reversed.txt] {v(refp) v(refn)} 2e-6]
    ::measure::reference [dict get $record time] [dict get $record v(refp)] [dict get $record v(refn)]
} -returnCodes error -match glob -result {reference: reversed polarity, mean V(REFP) - V(REFN) = -0.79* V}

test dc-3.10 {time average on uneven steps and a partial window} -body {
    # ramps 0 to 1 and 1 to 3: area 0.5 + 4 over 3
    list [::measure::average {0 1 3} {0 1 3} {} {}] [::measure::average {0 1 3} {0 1 3} 0.5 1]
} -result {1.5 0.75}

# worst corner

set sndr_pairs {{tt 56.2} {ss_cold 54.3} {ff_hot 55.1} {sf 54.9}}
set error_pairs {{tt 0.21} {ss_cold 0.35} {ff_hot 0.62} {fs 0.44}}

test worst-4.1 {min sense: the smallest, in both orders} -body {
    list [::measure::worst $sndr_pairs min] [::measure::worst [lreverse $sndr_pairs] min]
} -result {{ss_cold 54.3} {ss_cold 54.3}}

test worst-4.2 {max sense: the largest, in both orders} -body {
    list [::measure::worst $error_pairs max] [::measure::worst [lreverse $error_pairs] max]
} -result {{ff_hot 0.62} {ff_hot 0.62}}

test worst-4.3 {every order of three unequal values gives one answer} -body {
    set answers {}
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set pairs {}
        foreach i $order {
            lappend pairs [lindex {{tt -1.5} {ss_cold -3.25} {ff_hot 2.0}} $i]
        }
        lappend answers [::measure::worst $pairs min] [::measure::worst $pairs max]
    }
    lsort -unique $answers
} -result {{ff_hot 2.0} {ss_cold -3.25}}

test worst-4.4 {negative values only} -body {
    set pairs {{tt -0.4} {ss_cold -0.1} {ff_hot -0.9}}
    list [::measure::worst $pairs max] [::measure::worst [lreverse $pairs] max] \
        [::measure::worst $pairs min] [::measure::worst [lreverse $pairs] min]
} -result {{ss_cold -0.1} {ss_cold -0.1} {ff_hot -0.9} {ff_hot -0.9}}

test worst-4.5 {equal values go to the first corner in sort order} -body {
    list [::measure::worst {{tt 1.0} {ff_hot 1.0}} max] [::measure::worst {{ff_hot 1.0} {tt 1.0}} max]
} -result {{ff_hot 1.0} {ff_hot 1.0}}

test worst-4.6 {an unknown sense fails} -body {
    ::measure::worst $sndr_pairs worst
} -returnCodes error -result {worst: sense must be min or max, not worst}

test worst-4.7 {a value that is not a number fails} -body {
    ::measure::worst {{tt 54.1} {ss_cold n/a}} min
} -returnCodes error -result {worst: value "n/a" of ss_cold is not a number}

test worst-4.8 {no pairs fail} -body {
    ::measure::worst {} min
} -returnCodes error -result {worst: no pairs}

test end_run-1.1 {leading end codes of either sign are counted} -body {
    list [::measure::end_run {28 28 -28 14 28}] [::measure::end_run {14 28 28}] [::measure::end_run {28 28}]
} -result {3 0 2}

test stage2_spread-1.1 {a stage 2 that follows s stays within a few steps} -body {
    # u1 at w1 = 0.05 above a level of 1/7: s = 0.2, and v2 toggles to follow it
    set u1 {} ; set ones {} ; set v2 {}
    set w2 0.0
    for {set n 0} {$n < 96} {incr n} {
        lappend u1 [expr {0.5 * 0.8 * (1.0 / 7.0 + 0.05)}]
        lappend ones 4
        set bit [expr {$w2 > 0}]
        lappend v2 $bit
        set w2 [expr {$w2 + 0.2 - ($bit ? 1.0 : -1.0)}]
    }
    expr {[::measure::stage2_spread $u1 $ones $v2 0.8] < 2.5}
} -result 1

test stage2_spread-1.2 {a stuck stage 2 ramps} -body {
    set u1 [lrepeat 96 [expr {0.5 * 0.8 * (1.0 / 7.0 + 0.05)}]]
    format %.3f [::measure::stage2_spread $u1 [lrepeat 96 4] [lrepeat 96 1] 0.8]
} -result 76.800

test stage2_spread-1.3 {codes out of range fail} -body {
    ::measure::stage2_spread {0.1 0.1} {8 4} {0 1} 0.8
} -returnCodes error -result {stage2_spread: codes 8, 0 out of range}

file delete -force $scratch
cleanupTests
