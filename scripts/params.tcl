# The model's parameters from block simulations at the bench's corner and seed
#
# Each block deck of benches/ runs here as signoff would run it as a deck bench: the bench's
# $SIGNOFF_HEADER (models, corner, temperature, seed, parameters) and $SIGNOFF_NETLIST (the listed
# cells, integ1 extracted) included, the deck's own includes of listed cells dropped and its other
# includes read from benches/. Every figure a parameter needs must be printed, or the bench fails.

namespace eval ::params {
    # the decks and the figures each must print
    variable decks {
        ota_gain    {mu gain_db mu2 gain2_db}
        settle      {err_pct step_fs}
        settle2     {err_pct step_fs}
        offset      {off0_mv off1_mv off2_mv off3_mv off4_mv off5_mv off6_mv worst_mv}
        units       {unit0_err unit1_err unit2_err unit3_err unit4_err unit5_err unit6_err}
        integ2_coef {k_s k_d k_f vref_v}
        offset2     {off_mv}
    }
    # The drawn ratio Cs1/Ci1 of integ1: 7 units over 14. Only the units' errors against each other
    # are measured (units bench); an error of the ratio itself is a gain error of stage 1, which
    # the loop and the cancellation do not see at first order.
    variable g1 0.5
    # The OTAs' differential output range in the model. It is not simulated: it only bounds an
    # overloaded loop (ota_gain holds 50 dB and more out to +-0.6 V differential).
    variable swing 1.0
    # integ2's branch ratios as drawn: Cs2a, Cd2 and Cf2 over Ci2 (280, 140 and 35 fF over 100 fF,
    # cells/integ2.spice), and the stage-2 comparator without offset. With OTA2's gain infinite and its settling
    # complete these are the ideal stage 2, against which the model bench reads what stage 2 costs.
    variable ideal2 {gs2 2.8 gd2 1.4 gf2 0.35 mu2 0.0 settle2 0.0 offv2 0.0}
}

# What a header sets up: "CORNER, mismatch seed N" or "CORNER, no mismatch"
proc ::params::label {header} {
    set fh [open $header]
    set text [read $fh]
    close $fh
    set label [bench::env CORNER]
    if {[regexp {MC_MM_SWITCH=1} $text] && [regexp {seed=(\d+)} $text -> seed]} {
        return "$label, mismatch seed $seed"
    }
    return "$label, no mismatch"
}

# 1 if the header switches mismatch on
proc ::params::mismatch {header} {
    set fh [open $header]
    set text [read $fh]
    close $fh
    return [regexp {MC_MM_SWITCH=1} $text]
}

# The subcircuits that a netlist defines
proc ::params::listed {netlist} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set names {}
    foreach {whole name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# The deck's text with its includes resolved: a cell listed in the netlist is dropped, a file of
# benches/ is read in its place (recursively), anything else is included by its absolute path.
proc ::params::deck_text {root file listed} {
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set full [file normalize [file join [file dirname $file] $path]]
            set cell [file rootname [file tail $full]]
            if {[file dirname $full] eq [file normalize [file join $root cells]] && $cell in $listed} {
                lappend out "* $line: the listed cell $cell comes from the netlist"
                continue
            }
            if {![file isfile $full]} {
                error "$file: included file $path not found"
            }
            if {[file dirname $full] eq [file normalize [file join $root benches]]} {
                lappend out "* $line"
                lappend out [deck_text $root $full $listed]
                continue
            }
            lappend out ".include $full"
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# Writes benches/NAME.sp, as a block run, into the folder DIR/blocks/NAME; returns the deck's path.
proc ::params::prepare {root name listed} {
    set dir [file join [bench::env DIR] blocks $name]
    file mkdir $dir
    set text [deck_text $root [file join $root benches $name.sp] $listed]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh "$title (block run of the model's parameters)"
    puts $fh ".include [bench::env HEADER]"
    puts $fh ".include [bench::env NETLIST]"
    puts $fh $body
    close $fh
    # ngspice's settings of signoff's own deck runs, from the .spiceinit of this signoff run
    file copy -force [spiceinit [bench::env DIR]] [file join $dir .spiceinit]
    return $deck
}

# Runs the block decks one after another, one ngspice process with one thread (as the .spiceinit
# sets), so that a run folder keeps to one core; each runs from its own folder with its output in
# NAME.log there (bench::ngspice), and the call fails on the first deck that exits non-zero or
# whose log holds one of ngspice's error messages. Returns a dict of each deck's figures. At tt,
# beside seven other simulations, settle took about 50 s of CPU and settle2 about 23 s; alone at
# an earlier commit offset and integ2_coef took about 35 s each and offset2 12 s.
proc ::params::run_all {root names listed} {
    set result {}
    foreach name $names {
        set deck [prepare $root $name $listed]
        set log [file join [file dirname $deck] $name.log]
        bench::ngspice $deck $log
        dict set result $name [figures $log]
    }
    return $result
}

# The .spiceinit that signoff writes for its deck runs, in the folder spice/ of the signoff run
# that holds the bench's run folder.
proc ::params::spiceinit {dir} {
    set here [file normalize $dir]
    while {1} {
        set candidate [file join $here spice .spiceinit]
        if {[file isfile $candidate]} {
            return $candidate
        }
        set up [file dirname $here]
        if {$up eq $here} {
            error "no spice/.spiceinit of a signoff run above $dir"
        }
        set here $up
    }
}

# "name = number" lines of a log; a later line of the same name wins, as in signoff's reading
proc ::params::figures {log} {
    set fh [open $log]
    set result {}
    while {[gets $fh line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    close $fh
    return $result
}

# Runs every deck and returns {fields figures}: the model's fields and each deck's figures.
proc ::params::collect {root listed} {
    variable decks
    variable g1
    variable swing
    set figures [run_all $root [dict keys $decks] $listed]
    dict for {name needed} $decks {
        foreach figure $needed {
            if {![dict exists $figures $name $figure]} {
                error "block run $name printed no '$figure = number' (see [file join [bench::env DIR] blocks $name $name.log])"
            }
        }
    }
    return [list [fields $figures $g1 $swing] $figures]
}

# The model's fields from the block figures.
#   mu       OTA1's worst gain over the output range (ota_gain), 10^(-gain/20)
#   mu2      OTA2's, on its own bias lines (ota_gain)
#   settle1  the settle bench's error as a fraction of its step
#   settle2  the same of integ2 (settle2 bench)
#   offK     the flash trip-point errors, volts at u1
#   eK       the DAC units' charge errors against their mean
#   gs2 gd2 gf2  integ2's branch ratios: the steps per clock k that integ2_coef measures on the
#            clocked circuit are (1 - settle2) G / (1 + mu2 (1 + G2tot)), the settling shortfall
#            included, and the model applies settle2 to every step of u2, so
#            G = k (1 + mu2 (1 + G2tot)) / (1 - settle2) with G2tot the sum of the magnitudes
#   offv2    the stage-2 comparator's trip point, volts at u2
#   vref     the on-chip reference of integ2's run, whose DAC and the ladder draw it through the pins
proc ::params::fields {figures g1 swing} {
    set f {}
    set mu [dict get $figures ota_gain mu]
    set mu2 [dict get $figures ota_gain mu2]
    dict set f vref [dict get $figures integ2_coef vref_v]
    dict set f mu $mu
    dict set f g1 $g1
    dict set f settle1 [shortfall $figures settle]
    set settle2 [shortfall $figures settle2]
    dict set f swing $swing
    set ks [dict get $figures integ2_coef k_s]
    set kd [dict get $figures integ2_coef k_d]
    set kf [dict get $figures integ2_coef k_f]
    set scale [expr {(1.0 + $mu2 * (1.0 + abs($ks) + abs($kd) + abs($kf))) / (1.0 - $settle2)}]
    dict set f gs2 [expr {$ks * $scale}]
    dict set f gd2 [expr {$kd * $scale}]
    dict set f gf2 [expr {$kf * $scale}]
    for {set k 0} {$k < 7} {incr k} {
        dict set f off$k [expr {[dict get $figures offset off${k}_mv] / 1000.0}]
    }
    for {set k 0} {$k < 7} {incr k} {
        dict set f e$k [dict get $figures units unit${k}_err]
    }
    dict set f offv2 [expr {[dict get $figures offset2 off_mv] / 1000.0}]
    dict set f mu2 $mu2
    dict set f settle2 $settle2
    return $f
}

# A settle deck's error as a fraction of its step
proc ::params::shortfall {figures deck} {
    set step [dict get $figures $deck step_fs]
    if {$step == 0} {
        error "$deck bench: zero step"
    }
    set fraction [expr {[dict get $figures $deck err_pct] / 100.0 / abs($step)}]
    if {$fraction < 0 || $fraction >= 1} {
        error "$deck bench: settling error $fraction of the step, outside 0 to 1"
    }
    return $fraction
}

# The same fields with stage 2 ideal: integ2's drawn ratios, OTA2 of infinite gain and complete
# settling, and the stage-2 comparator without offset; stage 1 and the reference as measured.
proc ::params::ideal_stage2 {fields} {
    variable ideal2
    return [dict merge $fields $ideal2]
}

proc ::params::write {file fields {comment {}}} {
    set fh [open $file w]
    puts $fh "# scarp_model parameters, written by scripts/params.tcl$comment"
    dict for {name value} $fields {
        puts $fh [format "%s = %.10g" $name $value]
    }
    close $fh
}
