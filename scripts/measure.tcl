# Measurements on ngspice waveform records

package require Tcl 8.6

namespace eval ::measure {
    # logic thresholds as fractions of DVDD
    variable logic_low 0.3
    variable logic_high 0.7
}

# wrdata records

# Reads a file written with wr_singlescale and wr_vecnames set. Returns a
# dict with the time column under "time" and each requested vector under
# the name the caller gave. A record whose last row is before until (s)
# is truncated and fails.
proc ::measure::read_wrdata {file names until} {
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: no such readable file"
    }
    set channel [open $file r]
    set line_number 0

    # header
    set header {}
    while {[gets $channel line] >= 0} {
        incr line_number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header] > 0} {
            break
        }
    }
    if {[llength $header] == 0} {
        close $channel
        error "$file: empty record"
    }
    if {[string tolower [lindex $header 0]] ne "time"} {
        close $channel
        error "$file:$line_number: no vector-name header starting with time\
            (wrdata needs wr_vecnames)"
    }
    if {[lsearch -exact -nocase [lrange $header 1 end] time] >= 0} {
        close $channel
        error "$file:$line_number: more than one time column\
            (wrdata needs wr_singlescale)"
    }
    set columns [llength $header]
    set indices {}
    set missing {}
    foreach name $names {
        set index [lsearch -exact -nocase $header $name]
        if {$index < 1} {
            lappend missing $name
        }
        lappend indices $index
    }
    if {[llength $missing] > 0} {
        close $channel
        error "$file:$line_number: header lacks [join $missing {, }]"
    }

    # rows
    set time {}
    foreach name $names {
        set column($name) {}
    }
    set last {}
    while {[gets $channel line] >= 0} {
        incr line_number

        # A line of number characters only is a proper Tcl list; that test
        # also rejects nan, inf and hex, which string is double would take.
        if {[regexp {[^-+.0-9eE \t\r]} $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {[regexp {[^-+.0-9eE]} $field]} {
                    close $channel
                    error "$file:$line_number: field \"$field\" is not a number"
                }
            }
        }
        set fields [lrange $line 0 end]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            close $channel
            error "$file:$line_number: [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$file:$line_number: field \"$field\" is not a number"
            }
        }
        set t [lindex $fields 0]
        if {$last ne {} && $t <= $last} {
            close $channel
            error "$file:$line_number: time $t does not increase (previous $last)"
        }
        set last $t
        lappend time $t
        foreach name $names index $indices {
            lappend column($name) [lindex $fields $index]
        }
    }
    close $channel

    # completeness
    if {$last eq {}} {
        error "$file: no data rows"
    }
    if {$last < $until * (1.0 - 1e-7)} {
        error "$file: record ends at $last s, before the required $until s (truncated)"
    }
    set record [dict create time $time]
    foreach name $names {
        dict set record $name $column($name)
    }
    return $record
}

# clocked sampling

proc ::measure::CheckLengths {what args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "$what: lists of unequal length"
        }
    }
    if {$length < 2} {
        error "$what: fewer than two points"
    }
}

# Times at which wave rises through level, interpolated between points.
proc ::measure::rising_edges {time wave level} {
    CheckLengths rising_edges $time $wave
    set edges {}
    set t0 [lindex $time 0]
    set v0 [lindex $wave 0]
    foreach t [lrange $time 1 end] v [lrange $wave 1 end] {
        if {$v0 < $level && $v >= $level} {
            lappend edges [expr {$t0 + double($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $edges
}

# Times at which wave falls through level.
proc ::measure::falling_edges {time wave level} {
    return [rising_edges $time [lmap v $wave {expr {-$v}}] [expr {-$level}]]
}

# Integrator release after the power-down release at t_release: the delay from the last falling
# clock edge to the fall of rst (the flops release on the falling edge), and the number of times
# rst rises again afterwards. No fall of rst after t_release is an error.
proc ::measure::release {time rst clk level t_release} {
    CheckLengths release $time $rst $clk
    set falls {}
    foreach edge [falling_edges $time $rst $level] {
        if {$edge > $t_release} {lappend falls $edge}
    }
    if {![llength $falls]} {
        error "release: rst never falls after [format %g $t_release] s"
    }
    set released [lindex $falls 0]
    set clock_fall {}
    foreach edge [falling_edges $time $clk $level] {
        if {$edge <= $released} {set clock_fall $edge}
    }
    if {$clock_fall eq {}} {
        error "release: no falling clock edge before the release"
    }
    set resets 0
    foreach edge [rising_edges $time $rst $level] {
        if {$edge > $released} {incr resets}
    }
    return [dict create delay [expr {$released - $clock_fall}] resets $resets]
}

# Bottom-plate sampling order: for each fall of the phase early through 10 % of vdd in t0..t1,
# the time from there until the phase late starts to fall (through 90 % of vdd); the smallest such
# lag, the late phase's fall nearest to each being the one that belongs to it. A negative lag
# means late began to open before early was off. No fall of early in t0..t1, or no fall of late at
# all, is an error.
proc ::measure::phase_lag {time early late vdd t0 t1} {
    CheckLengths phase_lag $time $early $late
    set offs {}
    foreach edge [falling_edges $time $early [expr {0.1 * $vdd}]] {
        if {$edge >= $t0 && $edge <= $t1} {lappend offs $edge}
    }
    if {![llength $offs]} {
        error "phase_lag: no fall of the early phase between $t0 and $t1 s"
    }
    set starts [falling_edges $time $late [expr {0.9 * $vdd}]]
    set worst {}
    foreach off $offs {
        # each phase falls once a clock: the late phase's fall nearest to this one belongs to it
        set start {}
        foreach edge $starts {
            if {$start eq {} || abs($edge - $off) < abs($start - $off)} {set start $edge}
        }
        if {$start eq {}} {
            error "phase_lag: the late phase never falls"
        }
        set lag [expr {$start - $off}]
        if {$worst eq {} || $lag < $worst} {set worst $lag}
    }
    return $worst
}

# Values of wave at increasing times, by linear interpolation.
proc ::measure::sample_at {time wave times} {
    CheckLengths sample_at $time $wave
    set first [lindex $time 0]
    set end [lindex $time end]
    set last_index [expr {[llength $time] - 1}]
    set i 0
    set values {}
    set previous -Inf
    foreach ts $times {
        if {$ts < $first || $ts > $end} {
            error "sample_at: time $ts outside the record ($first to $end s)"
        }
        if {$ts < $previous} {
            error "sample_at: sample times do not increase"
        }
        set previous $ts
        while {$i < $last_index - 1 && [lindex $time [expr {$i + 1}]] < $ts} {
            incr i
        }
        set t0 [lindex $time $i]
        set t1 [lindex $time [expr {$i + 1}]]
        set v0 [lindex $wave $i]
        set v1 [lindex $wave [expr {$i + 1}]]
        lappend values [expr {$v0 + double($v1 - $v0) * ($ts - $t0) / ($t1 - $t0)}]
    }
    return $values
}

# Bits from logic-level samples. A sample between the thresholds is caught
# rather than rounded, because it means the sample fell on a transition.
proc ::measure::logic {values dvdd name times} {
    variable logic_low
    variable logic_high
    set low [expr {$logic_low * $dvdd}]
    set high [expr {$logic_high * $dvdd}]
    set bits {}
    foreach value $values ts $times {
        if {$value <= $low} {
            lappend bits 0
        } elseif {$value >= $high} {
            lappend bits 1
        } else {
            error "$name at $ts s is $value V, not a logic level"
        }
    }
    return $bits
}

# Samples each named vector at delay after every rising crossing of the
# clock's mid level (DVDD/2). Edges whose sample time lies past the end of
# the record are dropped. Returns a dict: edges, then a bit list per name.
proc ::measure::clocked {record clock names dvdd delay} {
    foreach name [list time $clock {*}$names] {
        if {![dict exists $record $name]} {
            error "clocked: record has no vector $name"
        }
    }
    set time [dict get $record time]
    set end [lindex $time end]
    set edges {}
    set times {}
    foreach edge [rising_edges $time [dict get $record $clock] [expr {$dvdd / 2.0}]] {
        if {$edge + $delay <= $end} {
            lappend edges $edge
            lappend times [expr {$edge + $delay}]
        }
    }
    if {[llength $edges] == 0} {
        error "clocked: no rising edge of $clock in the record"
    }
    set result [dict create edges $edges]
    foreach name $names {
        set values [sample_at $time [dict get $record $name] $times]
        dict set result $name [logic $values $dvdd $name $times]
    }
    return $result
}

# Signed two's-complement codes from bit lists, least significant first;
# the last name is the sign bit. A code past limit is an error.
proc ::measure::codes {samples names {limit 42}} {
    set width [llength $names]
    if {$width < 2} {
        error "codes: need at least two bits"
    }
    set bit_lists {}
    foreach name $names {
        if {![dict exists $samples $name]} {
            error "codes: no samples of $name"
        }
        lappend bit_lists [dict get $samples $name]
    }
    CheckLengths codes {*}$bit_lists
    set sign_weight [expr {1 << ($width - 1)}]
    set result {}
    set count [llength [lindex $bit_lists 0]]
    for {set n 0} {$n < $count} {incr n} {
        set code 0
        for {set i 0} {$i < $width - 1} {incr i} {
            incr code [expr {[lindex $bit_lists $i $n] << $i}]
        }
        if {[lindex $bit_lists end $n]} {
            incr code [expr {-$sign_weight}]
        }
        if {abs($code) > $limit} {
            error "codes: code $code at clock $n lies outside +-$limit"
        }
        lappend result $code
    }
    return $result
}

# Index of the first clock at which the valid bit is high.
proc ::measure::first_valid {valid} {
    set index [lsearch -exact $valid 1]
    if {$index < 0} {
        error "first_valid: valid never goes high"
    }
    return $index
}

# Exactly count values from the first valid clock on.
proc ::measure::after_valid {values valid count} {
    if {[llength $values] != [llength $valid]} {
        error "after_valid: lists of unequal length"
    }
    set first [first_valid $valid]
    set available [expr {[llength $values] - $first}]
    if {$available < $count} {
        error "after_valid: $available values after the valid flag, $count needed"
    }
    return [lrange $values $first [expr {$first + $count - 1}]]
}

# DC figures

# Weights min(i, N + 1 - i) for i = 1..N, so 1 2 3 2 1 for N = 5 and
# 1 2 2 1 for N = 4.
proc ::measure::triangular_mean {values} {
    set count [llength $values]
    if {$count == 0} {
        error "triangular_mean: no values"
    }
    set sum 0.0
    set weights 0
    set i 1
    foreach value $values {
        set weight [expr {min($i, $count + 1 - $i)}]
        set sum [expr {$sum + $weight * $value}]
        incr weights $weight
        incr i
    }
    return [expr {$sum / $weights}]
}

# Error of the weighted mean code in percent of full scale; codes are in
# units of FS/scale and x is the DC input in FS units.
proc ::measure::dc_error_pct {codes x {scale 28}} {
    return [expr {100.0 * abs([triangular_mean $codes] / double($scale) - $x)}]
}

# The second stage following the first stage's error (the cancellation, the review of the first
# landing, case D3). Stage 2 integrates s - v2 with s = g (w1 - v1), w1 = u1/(G1 vref) the first
# integrator's state and v1 = (2k - 7)/7 the stage-1 level; while v2 follows s, the running sum
# of s - v2 is stage 2's own state and stays within a few units. Returns the spread (largest minus
# smallest) of that running sum over the record, in units of stage 2's DAC step. u1 in volts,
# ones the stage-1 ones (0..7), v2 the stage-2 bits (0 or 1), one of each a clock.
proc ::measure::stage2_spread {u1 ones v2 vref {g1 0.5} {g 4}} {
    CheckLengths stage2_spread $u1 $ones $v2
    if {[llength $u1] == 0} {
        error "stage2_spread: no clocks"
    }
    if {$vref <= 0} {
        error "stage2_spread: reference $vref V is not positive"
    }
    set sum 0.0
    set low 0.0
    set high 0.0
    foreach u $u1 k $ones b $v2 {
        if {$k < 0 || $k > 7 || $b ni {0 1}} {
            error "stage2_spread: codes $k, $b out of range"
        }
        set s [expr {$g * ($u / ($g1 * $vref) - (2.0 * $k - 7.0) / 7.0)}]
        set sum [expr {$sum + $s - ($b ? 1.0 : -1.0)}]
        set low [expr {min($low, $sum)}]
        set high [expr {max($high, $sum)}]
    }
    return [expr {$high - $low}]
}

# Number of codes at the start of a record that sit at a stage-1 end code with no stage-2 step,
# +-end (the first codes after wake-up, the review of the first landing, case D4).
proc ::measure::end_run {codes {end 28}} {
    set run 0
    foreach code $codes {
        if {abs($code) != $end} {
            break
        }
        incr run
    }
    return $run
}

# Time average of wave over t0..t1 by the trapezoid rule.
proc ::measure::average {time wave {t0 {}} {t1 {}}} {
    CheckLengths average $time $wave
    if {$t0 eq {}} {
        set t0 [lindex $time 0]
    }
    if {$t1 eq {}} {
        set t1 [lindex $time end]
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end] || $t1 <= $t0} {
        error "average: window $t0 to $t1 s not inside the record"
    }
    set area 0.0
    set previous_t {}
    foreach t $time v $wave {
        if {$previous_t ne {}} {
            set a [expr {max($previous_t, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a} {
                set slope [expr {double($v - $previous_v) / ($t - $previous_t)}]
                set va [expr {$previous_v + $slope * ($a - $previous_t)}]
                set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / double($t1 - $t0)}]
}

# Mean on-chip reference V(REFP) - V(REFN). Reversed polarity is an error,
# because the loop would then digitise -x and every figure would be wrong.
proc ::measure::reference {time refp refn {t0 {}} {t1 {}}} {
    CheckLengths reference $time $refp $refn
    set difference {}
    foreach p $refp n $refn {
        lappend difference [expr {$p - $n}]
    }
    set vref [average $time $difference $t0 $t1]
    if {$vref <= 0} {
        error "reference: reversed polarity, mean V(REFP) - V(REFN) = $vref V"
    }
    return $vref
}

# spectra

# SNDR in dB of a code record of N samples. The band is bins 0..N/(2 osr);
# bins 0 and 1 hold DC and are left out. The signal is the largest bin in
# 2..band with two bins each side (the Hann main lobe), the noise is every
# other bin in 2..band. The tone must sit on, or very near, a whole bin:
# half a bin off, the Hann sidelobes put -32 dBc into the noise bins.
# Window rect is a test hook. sndr_powers gives the signal's and the noise's power, sndr their
# ratio in dB.
proc ::measure::sndr_powers {codes {osr 16} {window hann}} {
    set count [llength $codes]
    if {$count % (2 * $osr) != 0} {
        error "sndr: $count samples is not a multiple of 2*osr = [expr {2 * $osr}]"
    }
    set band [expr {$count / (2 * $osr)}]
    if {$band < 8} {
        error "sndr: band of $band bins is too narrow"
    }
    set pi [expr {acos(-1.0)}]

    # window
    set windowed {}
    set n 0
    foreach code $codes {
        switch -- $window {
            hann {set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]}
            rect {set weight 1.0}
            default {error "sndr: unknown window $window"}
        }
        lappend windowed [expr {$weight * $code}]
        incr n
    }

    # bins 0..band+2
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos(2.0 * $pi * $n / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $n / $count)}]
    }
    set power {}
    for {set k 0} {$k <= $band + 2} {incr k} {
        set re 0.0
        set im 0.0
        set phase 0
        foreach value $windowed {
            set re [expr {$re + $value * [lindex $cosines $phase]}]
            set im [expr {$im - $value * [lindex $sines $phase]}]
            set phase [expr {($phase + $k) % $count}]
        }
        lappend power [expr {$re * $re + $im * $im}]
    }

    # signal and noise
    set signal_bin 2
    for {set k 3} {$k <= $band} {incr k} {
        if {[lindex $power $k] > [lindex $power $signal_bin]} {
            set signal_bin $k
        }
    }
    set signal 0.0
    for {set k [expr {max(2, $signal_bin - 2)}]} {$k <= $signal_bin + 2} {incr k} {
        set signal [expr {$signal + [lindex $power $k]}]
    }
    set noise 0.0
    for {set k 2} {$k <= $band} {incr k} {
        if {abs($k - $signal_bin) > 2} {
            set noise [expr {$noise + [lindex $power $k]}]
        }
    }
    # A stuck record leaves only rounding residue in the signal bins.
    set energy 0.0
    foreach value $windowed {
        set energy [expr {$energy + $value * $value}]
    }
    if {$signal <= 1e-12 * $count * $energy} {
        error "sndr: no signal in band"
    }
    if {$noise <= 0} {
        error "sndr: no noise power in band"
    }
    return [list $signal $noise]
}

proc ::measure::sndr {codes {osr 16} {window hann}} {
    lassign [sndr_powers $codes $osr $window] signal noise
    return [expr {10.0 * log10($signal / $noise)}]
}

# SNDR in dB of a long record read as consecutive records of length each, every one windowed and
# binned as sndr does, with the signal and noise powers summed over them (an averaged periodogram).
# The tone must make whole cycles in each record. A record not a whole number of such records fails.
proc ::measure::sndr_pooled {codes length {osr 16}} {
    set count [llength $codes]
    if {$length <= 0 || $count == 0 || $count % $length != 0} {
        error "sndr_pooled: $count samples is not a whole number of records of $length"
    }
    set signal 0.0
    set noise 0.0
    for {set start 0} {$start < $count} {incr start $length} {
        lassign [sndr_powers [lrange $codes $start [expr {$start + $length - 1}]] $osr] s n
        set signal [expr {$signal + $s}]
        set noise [expr {$noise + $n}]
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Largest SNDR over a list of code records (an amplitude sweep).
proc ::measure::sndr_peak {records {osr 16}} {
    if {[llength $records] == 0} {
        error "sndr_peak: no records"
    }
    set peak {}
    foreach record $records {
        set value [sndr $record $osr]
        if {$peak eq {} || $value > $peak} {
            set peak $value
        }
    }
    return $peak
}

# corners

# Worst of a list of {corner value} pairs. Sense min means the figure has
# a lower limit, so the smallest value is worst; max means the largest is.
# Equal values go to the corner first in sort order.
proc ::measure::worst {pairs sense} {
    if {$sense ni {min max}} {
        error "worst: sense must be min or max, not $sense"
    }
    if {[llength $pairs] == 0} {
        error "worst: no pairs"
    }
    set worst {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "worst: \"$pair\" is not a corner and a value"
        }
        lassign $pair corner value
        if {![string is double -strict $value]} {
            error "worst: value \"$value\" of $corner is not a number"
        }
        if {$worst eq {}} {
            set worst $pair
            continue
        }
        lassign $worst worst_corner worst_value
        if {$sense eq "min"} {
            set worse [expr {$value < $worst_value}]
        } else {
            set worse [expr {$value > $worst_value}]
        }
        if {$worse || ($value == $worst_value && [string compare $corner $worst_corner] < 0)} {
            set worst $pair
        }
    }
    return $worst
}

package provide measure 1.0
