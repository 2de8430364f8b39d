#!/usr/bin/env tclsh
# Writes the block symbols and the top-level schematic scarp.sch from the cells' port lists.
# Usage: tclsh xschem/draw.tcl  (from the project root; rewrites xschem/*.sym and xschem/scarp.sch)

set root [file dirname [file dirname [file normalize [info script]]]]
set here [file join $root xschem]

# subcircuit ports, continuation lines included
proc ports {file cell} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set found {}
    set collecting 0
    foreach line [split $text \n] {
        if {$collecting} {
            if {[string index $line 0] ne "+"} break
            lappend found {*}[string range $line 1 end]
            continue
        }
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set found [lrange $line 2 end]
            set collecting 1
        }
    }
    if {![llength $found]} {error "no .subckt $cell in $file"}
    return $found
}

# T0..T6 -> T0 T1 ... T6
proc expand {nets} {
    set out {}
    foreach net $nets {
        if {[regexp {^(.*?)(\d+)\.\.(.*?)(\d+)$} $net -> stem first stem2 last] && $stem eq $stem2} {
            for {set i $first} {$i <= $last} {incr i} {lappend out $stem$i}
        } else {
            lappend out $net
        }
    }
    return $out
}

# geometry of pin i of n: left column first, then right
proc pin_xy {i n} {
    set left [expr {($n + 1) / 2}]
    if {$i < $left} {
        return [list -100 [expr {($i - ($left - 1) / 2.0) * 20}] left]
    }
    set j [expr {$i - $left}]
    set right [expr {$n - $left}]
    return [list 100 [expr {($j - ($right - 1) / 2.0) * 20}] right]
}

proc write_symbol {path cell portlist} {
    set n [llength $portlist]
    set left [expr {($n + 1) / 2}]
    set half [expr {$left * 10 + 10}]
    set fh [open $path w]
    puts $fh "v {xschem version=3.4.5 file_version=1.2}"
    puts $fh "G {}"
    puts $fh "K {type=primitive"
    puts $fh "format=\"@name @pinlist $cell\""
    puts $fh "template=\"name=x1\""
    puts $fh "}"
    puts $fh "V {}\nS {}\nE {}"
    puts $fh "L 4 -80 -$half 80 -$half {}"
    puts $fh "L 4 -80 $half 80 $half {}"
    puts $fh "L 4 -80 -$half -80 $half {}"
    puts $fh "L 4 80 -$half 80 $half {}"
    set i 0
    foreach port $portlist {
        lassign [pin_xy $i $n] x y side
        set x0 [expr {$x - 2.5}]; set x1 [expr {$x + 2.5}]
        set y0 [expr {$y - 2.5}]; set y1 [expr {$y + 2.5}]
        puts $fh "B 5 $x0 $y0 $x1 $y1 {name=$port dir=inout}"
        if {$side eq "left"} {
            puts $fh "L 7 -100 $y -80 $y {}"
            puts $fh "T {$port} -75 [expr {$y - 5}] 0 0 0.15 0.15 {}"
        } else {
            puts $fh "L 7 80 $y 100 $y {}"
            puts $fh "T {$port} 75 [expr {$y - 5}] 0 1 0.15 0.15 {}"
        }
        incr i
    }
    puts $fh "T {@symname} -30 -[expr {$half + 20}] 0 0 0.25 0.25 {}"
    puts $fh "T {@name} -30 [expr {$half + 5}] 0 0 0.2 0.2 {}"
    puts $fh "T {written by xschem/draw.tcl} -30 [expr {$half + 25}] 0 0 0.1 0.1 {}"
    close $fh
}

# blocks of the top level: instance, cell, source, x, y, nets in port order
set phases {P1 P1B P1D P1DB P2 P2B P2D P2DB}
set controls {PH0..PH6 PL0..PL6 NH0..NH6 NL0..NL6}
set biases {VBN VBNC VBP VBPC VBCM}
set blocks [list \
    xbias bias cells/bias.spice 0 0 \
        {PD VBN VBNC VBP VBPC VBCM AVDD AVSS} \
    xint1 integ1 cells/integ1.spice 600 0 \
        [list VINP VINN REFP REFN VCM U1P U1N {*}$phases RST RSTB {*}$controls {*}$biases AVDD AVSS] \
    xflash flash cells/flash.spice 1200 0 \
        {U1P U1N REFP REFN PD CKC T0..T6 TB0..TB6 VCM AVDD AVSS} \
    xint2 integ2 cells/integ2.spice 1800 0 \
        [list U1P U1N REFP REFN VCM U2P U2N {*}$phases RST RSTB {*}$controls FPH FPL FNH FNL {*}$biases AVDD AVSS] \
    xcmp2 strongarm cells/strongarm.spice 2400 0 \
        {U2P U2N VCM VCM CKC V2 V2B AVDD AVSS} \
    xclk clkgen cells/clkgen.spice 0 900 \
        [list CLK RSTI {*}$phases CKC RST RSTB DVDD DVSS] \
    xdac dacdrv cells/dacdrv.spice 600 900 \
        [list T0..T6 TB0..TB6 V2 V2B P2D {*}$controls FPH FPL FNH FNL DVDD DVSS] \
    xlogic scarp_cancel benches/scarp_cancel_cosim.spice 1200 900 \
        {CLK PD T0..T6 V2 Y0..Y6 VALID RSTI DVDD DVSS} \
]

set pins {
    iopin AVDD iopin AVSS iopin DVDD iopin DVSS
    ipin VINP ipin VINN ipin REFP ipin REFN ipin CLK ipin PD
    opin Y0 opin Y1 opin Y2 opin Y3 opin Y4 opin Y5 opin Y6 opin VALID
    opin T0 opin T1 opin T2 opin T3 opin T4 opin T5 opin T6 opin V2
}

set sch [open [file join $here scarp.sch] w]
puts $sch "v {xschem version=3.4.5 file_version=1.2}"
puts $sch "G {}\nK {}\nV {}\nS {}\nE {}"
puts $sch "T {scarp-cascade top level (written by xschem/draw.tcl)} 0 -700 0 0 0.6 0.6 {}"
set label 0
foreach {inst cell source x y nets} $blocks {
    set portlist [ports [file join $root $source] $cell]
    set nets [expand $nets]
    if {[llength $nets] != [llength $portlist]} {
        error "$inst: [llength $nets] nets for [llength $portlist] ports of $cell"
    }
    write_symbol [file join $here $cell.sym] $cell $portlist
    puts $sch "C {$cell.sym} $x $y 0 0 {name=$inst}"
    set n [llength $portlist]
    set i 0
    foreach net $nets {
        lassign [pin_xy $i $n] px py side
        set flip [expr {$side eq "left" ? 0 : 1}]
        puts $sch "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 $flip {name=l[incr label] lab=$net}"
        incr i
    }
}
set py 0
foreach {kind net} $pins {
    puts $sch "C {$kind.sym} 3000 $py 0 0 {name=p[incr label] lab=$net}"
    incr py 40
}
close $sch
