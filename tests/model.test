# The real-number model against the loop's equations, its SQNR, and its parameter file

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts params.tcl]
set cases [file join $here cases]
set scratch [makeDirectory model_runs]

set ideal [dict create vref 0.8 mu 0 g1 0.5 settle1 0 swing 10 gs2 2.8 gd2 1.4 gf2 0.35 \
    mu2 0 settle2 0 off0 0 off1 0 off2 0 off3 0 off4 0 off5 0 off6 0 e0 0 e1 0 e2 0 e3 0 e4 0 e5 0 e6 0 offv2 0]

# Every error term of the model at once, each large enough to move the codes: an OTA gain of
# 26 dB on OTA1 and 20 dB on OTA2, 1 % and 2 % settling errors, offsets of a few mV, unit errors of 0.2 to 0.5 %, integ2's ratios off
# their nominal values, and a reference 1 % low.
set errors [dict merge $ideal [dict create vref 0.792 mu 0.05 settle1 0.01 mu2 0.1 settle2 0.02 gs2 2.75 gd2 1.43 gf2 0.34 \
    off0 0.004 off1 -0.006 off2 0.002 off3 0.0015 off4 -0.003 off5 0.007 off6 -0.002 \
    e0 0.003 e1 -0.002 e2 0.005 e3 -0.004 e4 0.001 e5 -0.005 e6 0.002 offv2 0.003]]

# The loop's equations written apart, on the integrators' states in units of full scale,
# w1 = u1/(G1 vref) and w2 = u2/(Gf2 vref):
#   w1[n+1] = beta1 w1[n] + (alpha1/G1) (x[n] - v1[n]), then the settling shortfall settle1
#   w2[n+1] = beta2 w2[n] + (G1 Gs2/Gf2 w1[n] - Gd2/Gf2 v1[n] - v2[n]) / D2, then the shortfall settle2
# with beta1 and alpha1 of OTA1's mu, beta2 and D2 of OTA2's mu2
# Starting from the state on the first line of a model run, each clock's decisions and states
# are compared with the next line. Returns the number of lines that disagree.
proc reference_misses {p run dc amp {cycles 11}} {
    dict with p {}
    set pi 3.14159265358979323846
    set g2tot [expr {abs($gs2) + abs($gd2) + abs($gf2)}]
    set d1 [expr {1.0 + $mu * (1.0 + $g1)}]
    set d2 [expr {1.0 + $mu2 * (1.0 + $g2tot)}]
    set alpha1 [expr {$g1 / $d1}]
    set beta1 [expr {(1.0 + $mu) / $d1}]
    set beta2 [expr {(1.0 + $mu2) / $d2}]
    set times [dict get $run time]
    set w1 [expr {[lindex [dict get $run u1] 0] / ($g1 * $vref)}]
    set w2 [expr {[lindex [dict get $run u2] 0] / ($gf2 * $vref)}]
    set misses 0
    for {set n 1} {$n < [llength $times]} {incr n} {
        # decisions on the state after the previous integration
        set ones 0
        set v1 0.0
        for {set k 0} {$k < 7} {incr k} {
            set bit [expr {$w1 > (($k - 3) / 7.0 + [set off$k] / $vref) / $g1}]
            incr ones $bit
            set v1 [expr {$v1 + (1.0 + [set e$k]) * ($bit ? 1.0 : -1.0) / 7.0}]
        }
        set v2 [expr {$w2 > $offv2 / ($gf2 * $vref)}]
        # the input at this falling edge, as model_tb computes it
        set t [lindex $times $n]
        set x [expr {0.8 * ($dc + $amp * sin(2.0 * $pi * $cycles / 1024.0 * $t / 100.0)) / $vref}]
        set settled2 [expr {$beta2 * $w2 + ($g1 * $gs2 / $gf2 * $w1 - $gd2 / $gf2 * $v1 - ($v2 ? 1.0 : -1.0)) / $d2}]
        set w2 [expr {$settled2 - $settle2 * ($settled2 - $w2)}]
        set settled [expr {$beta1 * $w1 + $alpha1 / $g1 * ($x - $v1)}]
        set w1 [expr {$settled - $settle1 * ($settled - $w1)}]
        set u1 [expr {$w1 * $g1 * $vref}]
        set u2 [expr {$w2 * $gf2 * $vref}]
        if {$ones != [lindex [dict get $run ones] $n] || $v2 != [lindex [dict get $run v2] $n]
                || abs($u1 - [lindex [dict get $run u1] $n]) > 1e-9
                || abs($u2 - [lindex [dict get $run u2] $n]) > 1e-9} {
            incr misses
        }
    }
    return $misses
}

proc model_run {name params count dc amp {sources {}}} {
    global scratch root
    set dir [file join $scratch $name]
    file mkdir $dir
    if {$sources eq {}} {
        set vvp [model::compile $root $dir]
    } else {
        set vvp [file join $dir model.vvp]
        exec iverilog -g2012 -Wall -o $vvp {*}$sources 2>@1
    }
    set file [file join $dir model.params]
    params::write $file $params
    return [model::run $vvp $file [file join $dir codes.txt] $count $dc $amp]
}

# A copy of the model with a deliberate test bug applied from tests/cases/.
proc patched_model {name patch} {
    global scratch root cases
    set dir [file join $scratch $name/src]
    file mkdir [file join $dir model]
    file copy -force [file join $root model scarp_model.sv] [file join $dir model]
    exec patch -s -d $dir -p1 -i [file join $cases $patch]
    return [list [file join $dir model scarp_model.sv] [file join $root model model_tb.sv] \
        [file join $root rtl scarp_cancel.sv]]
}

test model-1.1 {the ideal model follows the ideal loop's equations clock by clock} -body {
    reference_misses $ideal [model_run ideal $ideal 4096 0 0.7] 0 0.7
} -result 0

test model-1.2 {every error term enters as the equations say, clock by clock} -body {
    reference_misses $errors [model_run errors $errors 4096 0.1 0.6] 0.1 0.6
} -result 0

# The architecture's ideal SQNR (Hann, 1024 clocks): 59 to 66 dB at -2 dBFS (the review of the
# plan, case R2, asks for at least 58 dB there).
test model-2.1 {the ideal loop's SQNR at -2 dBFS is the architecture's} -body {
    set run [model_run ideal_m2 $ideal 65536 0 0.794]
    set sqnr [measure::sndr_pooled [dict get $run codes] 1024]
    expr {$sqnr >= 59.0 && $sqnr <= 66.0 ? "in range" : "SQNR $sqnr dB"}
} -result {in range}

# Finite gain: with an OTA gain of 26 dB each integrator leaks 1 - beta of its state a clock, and
# the first stage's error is no longer cancelled by the digital (1 - z^-1). The clock-by-clock
# agreement of test 1.2 shows the model's leak is the equations'; here the leak must cost SQNR.
test model-2.2 {a large mu lowers the SQNR} -body {
    set leaky [dict merge $ideal [dict create mu 0.05 mu2 0.05]]
    set a [measure::sndr_pooled [dict get [model_run ideal_07 $ideal 16384 0 0.7] codes] 1024]
    set b [measure::sndr_pooled [dict get [model_run leaky_07 $leaky 16384 0 0.7] codes] 1024]
    expr {$a - $b > 3.0 ? "lower" : "ideal $a dB, leaky $b dB"}
} -result {lower}

# OTA2's leak on its own: stage 2's errors reach the output shaped by (1 - z^-1)^2 and divided by
# g, so OTA2 at the same 26 dB costs less than both OTAs there.
test model-2.3 {OTA2's leak alone costs less than both OTAs' leak} -body {
    set both [dict merge $ideal [dict create mu 0.05 mu2 0.05]]
    set second [dict merge $ideal [dict create mu2 0.05]]
    set a [measure::sndr_pooled [dict get [model_run both_07 $both 16384 0 0.7] codes] 1024]
    set b [measure::sndr_pooled [dict get [model_run second_07 $second 16384 0 0.7] codes] 1024]
    expr {$b > $a + 1.0 ? "less" : "both $a dB, OTA2 alone $b dB"}
} -result {less}

# Planted: the comparison of test 1.2 must catch the slips of the review of the plan, case R2.
test model-3.1 {alpha and beta exchanged: the clock-by-clock comparison fails} -body {
    set run [model_run swapped $errors 4096 0.1 0.6 [patched_model swapped model_alpha_beta_swapped.patch]]
    expr {[reference_misses $errors $run 0.1 0.6] > 100}
} -result 1

test model-3.2 {G applied twice: the clock-by-clock comparison fails} -body {
    set run [model_run twice $errors 4096 0.1 0.6 [patched_model twice model_g_twice.patch]]
    expr {[reference_misses $errors $run 0.1 0.6] > 100}
} -result 1

# The stage-2 tracking figure of the dc bench (measure::stage2_spread) on the model's records: u1
# as stage 2 sampled it (the state before each integration) against that integration's codes.
# The figure assumes the nominal g = 4 and G1 = 1/2 and no leak, so the error set's 26 dB OTAs and
# ratios 1 to 4 % off make it drift a little (5 to 9 at +-0.5, 0 and 0.875 FS in one run); with the
# stage-2 DAC reversed it read 90 to 101.
proc spread_of {run} {
    set u1 [lrange [dict get $run u1] 0 end-1]
    set ones [lrange [dict get $run ones] 1 end]
    set v2 [lrange [dict get $run v2] 1 end]
    measure::stage2_spread [lrange $u1 0 95] [lrange $ones 0 95] [lrange $v2 0 95] 0.8
}

test model-5.1 {the second stage follows the first stage's error at +-0.5 FS} -body {
    list [expr {[spread_of [model_run track_p $errors 97 0.5 0]] < 12}] \
        [expr {[spread_of [model_run track_m $errors 97 -0.5 0]] < 12}]
} -result {1 1}

test model-5.2 {with the stage-2 DAC's sign reversed it does not} -body {
    set reversed [dict merge $errors [dict create gf2 -0.34]]
    list [expr {[spread_of [model_run rev_p $reversed 97 0.5 0]] > 40}] \
        [expr {[spread_of [model_run rev_m $reversed 97 -0.5 0]] > 40}]
} -result {1 1}

# the parameter file
proc run_with_file {name file} {
    global scratch root
    set dir [file join $scratch $name]
    file mkdir $dir
    set vvp [model::compile $root $dir]
    model::run $vvp $file [file join $dir codes.txt] 16 0 0.5
}

test model-4.1 {a parameter file with a field missing fails} -body {
    run_with_file missing [file join $cases params_missing.txt]
} -returnCodes error -match glob -result "*field offv2 is missing*"

test model-4.2 {a garbled value fails} -body {
    run_with_file garbled [file join $cases params_garbled.txt]
} -returnCodes error -match glob -result "*garbled line*"

test model-4.3 {an unknown field fails} -body {
    run_with_file unknown [file join $cases params_unknown.txt]
} -returnCodes error -match glob -result "*unknown field mu3*"

test model-4.4 {a field given twice fails} -body {
    run_with_file twice [file join $cases params_twice.txt]
} -returnCodes error -match glob -result "*mu given twice*"

test model-4.5 {a missing parameter file fails} -body {
    run_with_file nofile [file join $cases no_such_params.txt]
} -returnCodes error -match glob -result "*cannot open parameter file*"

test model-4.6 {the full parameter file runs} -body {
    set file [file join $scratch good.params]
    params::write $file $ideal
    llength [dict get [run_with_file good $file] codes]
} -result 16

cleanupTests
