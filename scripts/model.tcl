# Running the real-number model (model/scarp_model.sv with the cancellation network's RTL) in Icarus

namespace eval ::model {}

# Compiles the model's bench into DIR/model.vvp and returns its path.
proc ::model::compile {root dir} {
    set vvp [file join $dir model.vvp]
    set sources [lmap f {model/scarp_model.sv model/model_tb.sv rtl/scarp_cancel.sv} {file join $root $f}]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    return $vvp
}

# Runs the model for count clocks from VALID on with the input dc + amp sin(2 pi cycles n / 1024 +
# phase) (phase in degrees), and returns a dict:
# time (ns of each falling edge), codes (y in units of FS/28), ones (stage-1 ones), v2, u1, u2
# (lists), s_max, seconds.
proc ::model::run {vvp params out count dc amp {cycles 11} {phase 0}} {
    set command [list vvp -n $vvp +params=$params +out=$out +clocks=$count +dc=$dc +amp=$amp \
        +cycles=$cycles +phase=$phase]
    set started [clock milliseconds]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "the model failed: $text"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [read_codes $out $count $text $seconds]
}

# A run's written codes and printed s_max as a dict (see model::run); seconds is the run's wall time
proc ::model::read_codes {out count text seconds} {
    if {![regexp {s_max = (\S+)} $text -> s_max] || ![string is double -strict $s_max]} {
        error "the model printed no s_max: $text"
    }
    set result [dict create time {} codes {} ones {} v2 {} u1 {} u2 {} s_max $s_max seconds $seconds]
    set fh [open $out]
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            close $fh
            error "$out:$n: not six fields: $line"
        }
        foreach name {time codes ones v2 u1 u2} value $fields {
            if {![string is double -strict $value]} {
                close $fh
                error "$out:$n: field '$value' is not a number"
            }
            dict lappend result $name $value
        }
    }
    close $fh
    if {$n != $count} {
        error "$out: $n clocks written, $count asked for"
    }
    return $result
}
