# Writes the crossings table from the logs of `make crossings`
#   tclsh scripts/crossings.tcl long/crossings.toml build/crossings doc/crossings.md
# A missing log, a run that did not finish or a row that the log does not report makes the
# table say so and the script exit 1.

package require Tcl 8.6

# figures kept where no row holds them
set recorded {
    ota_gain {gain_db gain_mid_db}
    dc       {power_mw vref_v sample_lag_ns dac_lag_ns}
    pd       {idvdd_ua irefp_ua}
}

# configuration: corners, benches and rows

proc read_config {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set corners {}
    set benches {}
    set rows {}
    set table {}
    set entry {}
    foreach line [concat $lines {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> name]} {
            switch $table {
                corner { lappend corners $entry }
                bench  { lappend benches [dict get $entry name] }
                spec   { lappend rows $entry }
            }
            set table $name
            set entry {}
        } elseif {[regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            dict set entry $key [string trim $value \"]
        }
    }
    set parsed {}
    foreach corner $corners {
        dict set corner name [string trim [dict get $corner name] \"]
        lappend parsed $corner
    }
    set specs {}
    foreach row $rows {
        set spec [dict create name [string trim [dict get $row name] \"] \
            figure [string trim [dict get $row figure] \"] held {} dcin {}]
        if {[dict exists $row corners]} {
            dict set spec held [regexp -all -inline {[A-Za-z0-9_]+} [dict get $row corners]]
        }
        if {[dict exists $row at] && [regexp {dcin\s*=\s*\[([^\]]*)\]} [dict get $row at] -> values]} {
            dict set spec dcin [regexp -all -inline {[-+0-9.]+} $values]
        }
        foreach key {min max unit} {
            if {[dict exists $row $key]} {
                dict set spec $key [string trim [dict get $row $key] \"]
            }
        }
        lappend specs $spec
    }
    if {[llength $parsed] == 0 || [llength $benches] == 0 || [llength $specs] == 0} {
        error "$path: no corners, benches or rows"
    }
    return [list $parsed $benches $specs]
}

# run name of a DC input: dc_m0.5, dc_p0.5
proc run_name {bench dcin} {
    if {$dcin eq {}} {
        return $bench
    }
    set sign [expr {$dcin < 0 ? "m" : "p"}]
    return ${bench}_${sign}[string trimleft $dcin -+]
}

# one log: header, figures, row verdicts, exit status
proc read_log {path bench corner} {
    if {![file isfile $path]} {
        error "no log"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set log [dict create figures {} rows {}]
    foreach key {command started commit exit} {
        if {![regexp -line "^$key = (.*)\$" $text -> value]} {
            error "no $key line"
        }
        dict set log $key [string trim $value]
    }
    if {![regexp -line "^$bench $corner\[^:\]*: (.*)\$" $text -> pairs]} {
        error "no figures printed"
    }
    foreach pair [split $pairs ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            error "unparsed figure '$pair'"
        }
        dict set log figures $name $value
    }
    foreach {-> name status value} [regexp -all -line -inline \
            {^row ([a-z0-9_]+), (met|missed) on the schematic: (\S+)[^(]*\(} $text] {
        dict set log rows $name [list $status $value]
    }
    return $log
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min]} {
        return "at least [dict get $spec min]$unit"
    }
    return "at most [dict get $spec max]$unit"
}

proc crossing_text {corner} {
    set text "[dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict exists $corner res]} {
        append text ", res and cap [string trim [dict get $corner res] \"]"
    }
    return $text
}

lassign $argv config logdir output
if {$output eq {}} {
    puts stderr "usage: tclsh scripts/crossings.tcl CONFIG LOGDIR OUTPUT"
    exit 2
}
lassign [read_config $config] corners benches specs

set table {}
set runs {}
set misses {}
set failures {}
foreach corner $corners {
    set cname [dict get $corner name]
    foreach bench $benches {
        set benchspecs [lsearch -all -inline -glob $specs "*figure $bench.*"]
        set inputs {{}}
        foreach spec $benchspecs {
            if {[dict get $spec dcin] ne {}} {
                set inputs [dict get $spec dcin]
            }
        }
        foreach dcin $inputs {
            set run [run_name $bench $dcin]
            set label [expr {$dcin eq {} ? $bench : "$bench at $dcin FS"}]
            set path [file join $logdir $cname $run.log]
            if {[catch {read_log $path $bench $cname} log]} {
                lappend failures "$cname $label: $log"
                lappend table [list $cname $label - - "no figure ($log)" failed -]
                continue
            }
            set runid [llength $runs]
            lappend runs [list [string trim [dict get $log command]] [dict get $log started] [dict get $log commit]]
            set held 0
            set missed 0
            foreach spec $benchspecs {
                set figure [lindex [split [dict get $spec figure] .] 1]
                set name [dict get $spec name]
                if {[dict get $spec held] eq {} || $cname in [dict get $spec held]} {
                    if {![dict exists $log rows $name]} {
                        lappend failures "$cname $label: row $name not reported"
                        lappend table [list $cname $label $figure [limit_text $spec] "not reported" failed $runid]
                        continue
                    }
                    lassign [dict get $log rows $name] status value
                    incr held
                    if {$status eq "missed"} {
                        incr missed
                        lappend misses "$cname, $label: $name = $value ([limit_text $spec])"
                    }
                    lappend table [list $cname $label $figure [limit_text $spec] $value $status $runid]
                } elseif {[dict exists $log figures $figure]} {
                    set note "recorded (held at [join [dict get $spec held] {, }])"
                    lappend table [list $cname $label $figure $note [dict get $log figures $figure] - $runid]
                } else {
                    lappend failures "$cname $label: figure $figure not printed"
                    lappend table [list $cname $label $figure recorded "not printed" failed $runid]
                }
            }
            if {[dict exists $recorded $bench]} {
                foreach figure [dict get $recorded $bench] {
                    if {![dict exists $log figures $figure]} {
                        lappend failures "$cname $label: figure $figure not printed"
                        lappend table [list $cname $label $figure recorded "not printed" failed $runid]
                        continue
                    }
                    lappend table [list $cname $label $figure recorded [dict get $log figures $figure] - $runid]
                }
            }

            # signoff exits 1 exactly when a row is missed. With --corner it also judges rows whose
            # corners leave this crossing out; those are recorded here and count only for the exit.
            set reported 0
            dict for {name verdict} [dict get $log rows] {
                if {[lindex $verdict 0] eq "missed"} {
                    incr reported
                }
            }
            set expected [expr {$reported > 0 ? 1 : 0}]
            if {[dict get $log exit] != $expected || $reported < $missed} {
                lappend failures "$cname $label: signoff exited [dict get $log exit] with $missed of $held rows missed"
            }
        }
    }
}

# the document
set out [open $output.part w]
puts $out "Generated by scripts/crossings.tcl from the logs of `make crossings`; do not edit."
puts $out ""
puts $out "# Crossings"
puts $out ""
puts $out "Each block's short bench and the whole-circuit DC rows run once at the crossings of the"
puts $out "specification's ranges, outside CI, with no mismatch: integ1 as extracted from its layout, the"
puts $out "other blocks on the schematic with estimated wire loads."
puts $out "A row is held to the limit of the sign-off configuration, and a row that the sign-off"
puts $out "configuration holds at the slow corner alone is held at the slow crossings. Figures that no row"
puts $out "holds at a crossing are recorded. Slow transistors with low passives run at 1.62 V (headroom,"
puts $out "decision time, settling) and fast transistors with high passives at 1.98 V (current, leakage,"
puts $out "phase margin). ss_cold is also a sign-off corner and is repeated so that the table is whole."
puts $out ""
puts $out "| crossing | process, supply (AVDD and DVDD), temperature, passives |"
puts $out "|---|---|"
foreach corner $corners {
    puts $out "| [dict get $corner name] | [crossing_text $corner] |"
}
puts $out ""
puts $out "## Results"
puts $out ""
if {[llength $failures] > 0} {
    puts $out "Incomplete: [llength $failures] runs or figures failed."
    puts $out ""
}
if {[llength $misses] > 0} {
    puts $out "Missed:"
    puts $out ""
    foreach miss $misses {
        puts $out "- $miss"
    }
    puts $out ""
} elseif {[llength $failures] == 0} {
    puts $out "Every held row is met at every crossing."
    puts $out ""
}
puts $out "| crossing | bench | figure | limit | value | status | run |"
puts $out "|---|---|---|---|---|---|---|"
foreach row $table {
    lassign $row cname label figure limit value status runid
    set run -
    if {$runid ne "-"} {
        set run R[expr {$runid + 1}]
    }
    puts $out "| $cname | $label | $figure | $limit | $value | $status | $run |"
}
puts $out ""
puts $out "## Runs"
puts $out ""
set index 0
foreach run $runs {
    lassign $run command started commit
    puts $out "- R[incr index]: `$command`, $started, $commit"
}
close $out
file rename -force $output.part $output

if {[llength $misses] > 0} {
    puts stderr "crossings: [llength $misses] rows missed, listed in $output"
}
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "crossings: $failure"
    }
    exit 1
}
