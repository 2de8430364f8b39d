# The configurations outside CI against the sign-off's: a row of long/crossings.toml that holds a
# figure of the sign-off must hold it at the sign-off's limit or tighter (the crossings once held
# decision_margin at 0 ns while the sign-off held 1 ns).

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The [[spec]] rows of a configuration file: a dict of name -> {figure F min X max Y}, with the
# keys that the row has. Only the plain one-line keys name, figure, min and max are read.
proc spec_rows {path} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set rows {}
    set row {}
    set in 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in} {
                if {![dict exists $row name]} { error "$path: a \[\[spec\]\] row without a name" }
                dict set rows [dict get $row name] $row
            }
            set in [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {$in && [regexp {^(name|figure|min|max)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    return $rows
}

proc signoff_rows {} {
    global root
    return [dict merge [spec_rows [file join $root signoff scarp.limits.toml]] \
        [spec_rows [file join $root signoff scarp.toml]]]
}

# Rows of the crossings that loosen or leave out a sign-off limit of the same row name
proc looser {crossing signoff} {
    set misses {}
    dict for {name row} $crossing {
        if {![dict exists $signoff $name]} continue
        set held [dict get $signoff $name]
        if {[dict get $row figure] ne [dict get $held figure]} {
            lappend misses "$name: figure [dict get $row figure], the sign-off's [dict get $held figure]"
        }
        if {[dict exists $held min] && (![dict exists $row min] || [dict get $row min] < [dict get $held min])} {
            lappend misses "$name: min [expr {[dict exists $row min] ? [dict get $row min] : {none}}], the sign-off's [dict get $held min]"
        }
        if {[dict exists $held max] && (![dict exists $row max] || [dict get $row max] > [dict get $held max])} {
            lappend misses "$name: max [expr {[dict exists $row max] ? [dict get $row max] : {none}}], the sign-off's [dict get $held max]"
        }
    }
    return $misses
}

test config-1.1 {every crossing row holds the sign-off's limit of its name or a tighter one} -body {
    looser [spec_rows [file join $root long crossings.toml]] [signoff_rows]
} -result {}

test config-1.2 {the crossing rows are found in both files} -body {
    set crossing [spec_rows [file join $root long crossings.toml]]
    set shared [lmap name [dict keys $crossing] {expr {[dict exists [signoff_rows] $name] ? $name : [continue]}}]
    expr {[llength $shared] >= 10 ? "found" : "only: $shared"}
} -result {found}

# A looser crossing row, written here, must be found
test config-2.1 {a crossing row looser than the sign-off is found} -body {
    set crossing [dict create decision_margin {name decision_margin figure dc.decision_margin_ns min 0}]
    looser $crossing [signoff_rows]
} -result {{decision_margin: min 0, the sign-off's 1}}

cleanupTests
