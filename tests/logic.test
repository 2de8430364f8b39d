# The logic bench's script (scripts/logic.tcl): a bench that cannot run or does not report fails it,
# and the planted logic fault makes its failed checks non-zero

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory logic_runs]

# the files the logic bench reads
set logic_files {
    rtl/scarp_cancel.sv model/scarp_model.sv benches/logic_tb.sv benches/logic_reset_tb.sv
    benches/logic_tb.params scripts/logic.tcl
}

# A scratch copy of those files in scratch/NAME.
proc logic_copy {name} {
    global scratch root logic_files
    set dir [file join $scratch $name]
    file delete -force $dir
    foreach path $logic_files {
        file mkdir [file join $dir [file dirname $path]]
        file copy [file join $root $path] [file join $dir $path]
    }
    return $dir
}

# Replaces text in a file of the copy; an edit that finds nothing is an error, not a passing case.
proc edit {dir path from to} {
    set file [file join $dir $path]
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} { error "$path holds no '$from'" }
    set fh [open $file w]
    puts -nonewline $fh [string map [list $from $to] $text]
    close $fh
}

# Runs the script in the copy as signoff would; returns {exit-code output}.
proc logic_run {dir} {
    set saved [pwd]
    set had [info exists ::env(SIGNOFF_DIR)]
    if {$had} { set old $::env(SIGNOFF_DIR) }
    set ::env(SIGNOFF_DIR) [file join $dir run]
    cd $dir
    set code [catch {exec tclsh scripts/logic.tcl 2>@1} output]
    cd $saved
    if {$had} { set ::env(SIGNOFF_DIR) $old } else { unset ::env(SIGNOFF_DIR) }
    return [list $code $output]
}

# the figures the output holds, as a dict
proc figures {output} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

test logic-1.1 {a bench whose summary line is missing fails, with no figure} -body {
    set dir [logic_copy no_summary]
    edit $dir benches/logic_tb.sv {$display("logic_tb: %0d failed checks of %0d", failures, checks);} {}
    lassign [logic_run $dir] code output
    list $code [string match "*logic: logic_tb printed no summary line*" $output] [figures $output]
} -result {1 1 {}}

test logic-1.2 {a bench that fails to compile fails, with no figure} -body {
    set dir [logic_copy no_compile]
    edit $dir benches/logic_reset_tb.sv {int sampled = 0, unknown = 0;} {int sampled = 0, unknown = 0}
    lassign [logic_run $dir] code output
    list $code [string match "*logic: iverilog failed on logic_reset_tb*" $output] [figures $output]
} -result {1 1 {}}

test logic-1.3 {a bench stopped at its time limit fails, with no figure} -body {
    set dir [logic_copy time_limit]
    edit $dir benches/logic_tb.sv {localparam real LIMIT_NS = 1.0e6;} {localparam real LIMIT_NS = 1.0e4;}
    lassign [logic_run $dir] code output
    list $code [string match "*logic: logic_tb failed*" $output] [figures $output]
} -result {1 1 {}}

test logic-1.4 {a model that cannot read its parameters fails the bench} -body {
    set dir [logic_copy no_params]
    edit $dir benches/logic_tb.params "offv2 = 0\n" ""
    lassign [logic_run $dir] code output
    list $code [string match "*field offv2 is missing*" $output] [figures $output]
} -result {1 1 {}}

test logic-2.1 {the design as it stands: no failed check, no unknown output} -body {
    lassign [logic_run [logic_copy clean]] code output
    set f [figures $output]
    list $code [dict get $f failures] [dict get $f unknown_outputs] [expr {[dict get $f checks] > 0}]
} -result {0 0 0 1}

test logic-2.2 {the planted logic fault makes the failed checks non-zero} -body {
    set dir [logic_copy stage2_sign]
    exec patch -s -d $dir -p1 -i [file join $here faults logic_stage2_sign.patch]
    lassign [logic_run $dir] code output
    set f [figures $output]
    list $code [expr {[dict get $f failures] > 0}] [dict get $f unknown_outputs]
} -result {0 1 0}

removeDirectory logic_runs
cleanupTests
