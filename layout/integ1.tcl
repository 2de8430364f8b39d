# integ1 layout: sampling/DAC and Ci array, switches, OTA and CMFB, drawn with the kit's device procedures
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/integ1.tcl

# --- geometry helpers (um) ---------------------------------------------------------------

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vwire {layer x y1 y2 {w 0.4}}  { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

proc sq {layer x y s} { rect $layer [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}] }

# one via with its landing pads; n = 1 (m1-m2) .. 4 (m4-m5)
proc via {n x y} {
    switch $n {
        1 { rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
            sq m2 $x $y 0.32 ; sq via1 $x $y 0.26 }
        2 { rect m2 [expr {$x-0.185}] [expr {$y-0.16}] [expr {$x+0.185}] [expr {$y+0.16}]
            sq m3 $x $y 0.4 ; sq via2 $x $y 0.28 }
        3 { sq m3 $x $y 0.5 ; sq m4 $x $y 0.5 ; sq via3 $x $y 0.32 }
        4 { sq m4 $x $y 1.3 ; sq m5 $x $y 1.6 ; sq via4 $x $y 1.18 }
    }
}
proc stack {x y from to} { for {set n $from} {$n < $to} {incr n} { via $n $x $y } }

proc pin {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
    port make
}

# --- devices -----------------------------------------------------------------------------
# Every MOSFET is the kit's generator cell with gate contacts at the bottom only and guard-ring
# metal on the left and right sides, so drain and source strips leave upward and gates downward.

proc devname {dev w l nf} { return [string map {. p} "${dev}_w${w}_l${l}_n${nf}"] }

proc devcell {dev w l nf} {
    set name [devname $dev $w $l $nf]
    load $name
    box 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${dev}_defaults] \
        [list w $w l $l nf $nf topc 0 botc 1 viagb 0 viagt 0 viagl 100 viagr 100]]
    sky130::sky130_fd_pr__${dev}_draw $p
    save $name
}

proc capcell {} {
    load mim_unit
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.85 l 4.85}]
    save mim_unit
}

# Place a device centred at x y; returns its strips, fingers and pad and ring extents
# (offsets measured on the generator of this kit).
set ::ninst 0
proc fet {dev w l nf x y} {
    set pmos [string match p* $dev]
    if {$l < 0.26} { set dx [expr {$nf == 1 ? 0.44 : 0.48}] } else { set dx [expr {$l + 0.29}] }
    set rx [expr {$nf * $dx / 2 + 0.685}]
    set ry [expr {$w / 2.0 + ($pmos ? 0.74 : 0.715)}]
    set dbot [expr {$y - $ry + ($pmos ? 0.92 : 0.87)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x + ($i - $nf / 2.0) * $dx}] }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} { lappend fingers [expr {$x + ($i + 0.5 - $nf / 2.0) * $dx}] }
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell [devname $dev $w $l $nf] child 0 0
    identify d[incr ::ninst]
    return [dict create x $x y $y rx $rx ry $ry pmos $pmos strips $strips fingers $fingers \
        dtop [expr {$y + $ry - 0.56}] \
        padlo [expr {$dbot - ($pmos ? 0.435 : 0.39)}] padhi [expr {$dbot - ($pmos ? 0.205 : 0.16)}]]
}

# strip i up to level yv, with a via to metal 2
proc up {d i yv} {
    set sx [lindex [dict get $d strips] $i]
    vwire m1 $sx [expr {[dict get $d dtop] - 0.1}] [expr {$yv + 0.16}] 0.23
    via 1 $sx $yv
    return $sx
}

# all gate pads joined, one jumper from finger f down to level yv, with a via to metal 2
proc gate {d yv {f 0} {fingers ""}} {
    set fl [dict get $d fingers]
    if {$fingers eq ""} { set fingers [lsearch -all $fl *] }
    set lo [dict get $d padlo] ; set hi [dict get $d padhi]
    if {[llength $fingers] > 1} {
        rect m1 [lindex $fl [lindex $fingers 0]] $lo [lindex $fl [lindex $fingers end]] $hi
    }
    set fx [lindex $fl $f]
    vwire m1 $fx [expr {$yv - 0.16}] $hi 0.23
    via 1 $fx $yv
    return $fx
}

proc ringtop {d} { return [expr {[dict get $d y] + [dict get $d ry]}] }
proc ringbot {d} { return [expr {[dict get $d y] - [dict get $d ry]}] }
proc ringside {d side} { return [expr {[dict get $d x] + $side * ([dict get $d rx] - 0.115)}] }

# guard ring to a supply bus at x: via on the ring's side, metal 2 stub, via 2
proc tie {d side xbus} {
    set sx [ringside $d $side]
    set yc [dict get $d y]
    via 1 $sx $yc
    hwire m2 $yc $sx $xbus
    via 2 $xbus $yc
}

# a transmission gate: NMOS at xn, PMOS at xp, both single finger, at height yt
# net a on the outer strips (level b), net b on the inner strips (level a); gates at levels c and d
proc tg {wn ln wp lp xn xp yt} {
    set n [fet nfet_01v8_lvt $wn $ln 1 $xn $yt]
    set p [fet pfet_01v8_lvt $wp $lp 1 $xp $yt]
    set top [expr {max([ringtop $n], [ringtop $p])}]
    set bot [expr {min([ringbot $n], [ringbot $p])}]
    set la [expr {$top + 0.6}] ; set lb [expr {$top + 1.2}]
    set lc [expr {$bot - 0.6}] ; set ld [expr {$bot - 1.2}]
    set a1 [up $n 0 $lb] ; set a2 [up $p 1 $lb]
    set b1 [up $n 1 $la] ; set b2 [up $p 0 $la]
    hwire m2 $lb $a1 $a2 ; hwire m2 $la $b1 $b2
    set gn [gate $n $lc] ; set gp [gate $p $ld]
    return [dict create n $n p $p la $la lb $lb lc $lc ld $ld a $a1 b $b1 gn $gn gp $gp]
}

# --- cells --------------------------------------------------------------------------------

foreach {dev w l nf} {
    nfet_01v8_lvt 0.84 0.15 1   pfet_01v8_lvt 1 0.35 1
    nfet_01v8_lvt 6 0.15 1      pfet_01v8_lvt 6 0.35 1
    nfet_01v8_lvt 2 0.15 1      pfet_01v8_lvt 2 0.35 1
    nfet_01v8_lvt 1 0.15 1
    nfet_01v8 4 1 6   nfet_01v8 4 1 10   nfet_01v8 3 0.5 6   nfet_01v8_lvt 10 1 8
    pfet_01v8 17 0.5 11   pfet_01v8 20 0.5 6
} { devcell $dev $w $l $nf }
capcell

load integ1

# --- floorplan ----------------------------------------------------------------------------
# x: switch column | capacitor array | collectors and top-plate switches | OTA | CMFB

set PX 8.0
set PY 9.65
# Bottom plates are reached only on the plate's contact side, 1.34 um clear of the MIM edge
# (the kit's capm.11), by via 2 from below or a narrow metal 3 stub.
set BX 3.205
proc ux {c} { return [expr {$c * $::PX}] }
proc uy {r} { return [expr {-$r * $::PY}] }
proc chtop {i} { return [expr {[uy $i] - 2.625}] }
proc chbot {i} { return [expr {[uy [expr {$i + 1}]] + 2.625}] }
proc chmid {i} { return [expr {[uy $i] - $::PY / 2}] }

# collectors beside the array: metal 3 for the outputs, metal 4 for plate nets
array set col {OUTP 69.0 OUTN 69.8 sum_n 71.5 sum_p 73.5 tpp 75.5 tpn 77.5}
array set collayer {OUTP 3 OUTN 3 sum_n 4 sum_p 4 tpp 4 tpn 4}

# supply and control lines across the top. Each phase runs beside its own complement, and an
# AVSS shield line separates the pairs (P1, P2, RST) and VCM: unshielded at minimum pitch,
# neighbouring lines of different pairs coupled 13 to 15 fF.
array set top {AVSS 5.0 AVDD 5.8 VCM 6.6 P1 8.2 P1B 9.0 P2 10.6 P2B 11.4 RST 13.0 RSTB 13.8}
set topshield {7.4 9.8 12.2}
set topx1 -26.0
set topx2 150.5

# metal 2 bar at y from x1 to a vertical of layer lay at x2, with its vias
proc reach {y x1 x2 lay} {
    hwire m2 $y $x1 $x2
    stack $x2 $y 2 $lay
}

# --- capacitor array ------------------------------------------------------------------------
# 9 x 8 units, the outer ring dummies. Ci rows 1 2 5 6 (sum_n/OUTP, sum_p/OUTN, sum_p/OUTN,
# sum_n/OUTP), the sampling/DAC units in rows 3 (A) and 4 (B) as a checkerboard. Positive unit k
# and negative unit k sit at point-mirrored places, so the pair is free of linear gradients.

set cspos {0 4  -1 3  1 3  -2 4  2 4  -3 3  3 3}
for {set k 0} {$k < 7} {incr k} {
    set xi [lindex $cspos [expr {2*$k}]] ; set r [lindex $cspos [expr {2*$k+1}]]
    set cs($r,[expr {$xi + 4}]) [list p $k]
    set cs([expr {7 - $r}],[expr {4 - $xi}]) [list n $k]
}

array set cirow {1 {sum_n OUTP} 2 {sum_p OUTN} 5 {sum_p OUTN} 6 {sum_n OUTP}}

for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 9} {incr c} {
        set x [ux $c] ; set y [uy $r]
        box [q $x]um [q $y]um [q $x]um [q $y]um
        getcell mim_unit child 0 0
        identify c${r}_$c
        if {$r == 0 || $r == 7 || $c == 0 || $c == 8} {
            # dummy: top plate to bottom plate; the ring is joined on metal 2 along the rows
            # and on metal 3 down the side columns, both through the plate's contact side
            rect m4 [expr {$x + 1.3}] [expr {$y - 0.5}] [expr {$x + 2.95}] [expr {$y + 0.5}]
            if {$r == 0 || $r == 7} { via 2 [expr {$x + $::BX}] $y }
            if {($c == 0 || $c == 8) && $r < 7} {
                vwire m3 [expr {$x + $::BX}] $y [uy [expr {$r + 1}]] 0.3
            }
        }
    }
}

# the row lines run to the contact side of the last column's units, so that column 8, joined
# only on metal 3, is on the ring too (netgen drops a capacitor with both plates on one net, so
# LVS cannot see a dummy that floats)
foreach r {0 7} { hwire m2 [uy $r] [ux 0] [expr {[ux 8] + $BX + 0.185}] }

# dummy ring to AVSS
via 2 $BX -69.5
hwire m2 -69.5 -25.4 $BX
via 2 -25.4 -69.5

# Ci rows: top plates on a metal 5 line, bottom plates joined on metal 2 under the row
foreach r {1 2 5 6} {
    lassign $cirow($r) topnet botnet
    set y [uy $r]
    for {set c 1} {$c <= 7} {incr c} {
        via 4 [expr {[ux $c] - 0.73}] $y
        via 2 [expr {[ux $c] + $BX}] $y
    }
    reach $y [expr {[ux 1] + $BX}] $col($botnet) 3
    hwire m5 $y [expr {[ux 1] - 1.53}] [expr {$col($topnet) + 0.8}] 1.6
    via 4 $col($topnet) $y
}

# sampling/DAC rows: top plates to the channel lines (tpp in channels 2 and 4, tpn in 3),
# bottom plates on metal 2 tracks to the switch column
foreach {ch net} {2 tpp 3 tpn 4 tpp} {
    hwire m5 [chmid $ch] [expr {[ux 1] - 1.53}] [expr {$col($net) + 0.8}] 1.6
    via 4 $col($net) [chmid $ch]
}
proc jogx {s} {
    # slices 5 and 9 have their metal 2 inside the track bands, so their jogs come first
    set order {5 9 0 1 2 3 4 6 7 8 10 11 12 13}
    return [expr {-14.6 + 0.7 * [lsearch $order $s]}]
}
foreach r {3 4} {
    set y [uy $r]
    for {set c 1} {$c <= 7} {incr c} {
        lassign $cs($r,$c) side k
        set x [ux $c]
        set tnet [expr {$side eq "p" ? "tpp" : "tpn"}]
        set tch [expr {$tnet eq "tpn" ? 3 : ($r == 3 ? 2 : 4)}]
        vwire m4 [expr {$x - 0.73}] $y [chmid $tch] 1.3
        via 4 [expr {$x - 0.73}] [chmid $tch]
        set j [expr {$c - 1}]
        if {$r == 3} {
            set ty [expr {[chtop 2] - 1.45 - 0.38 * $j}] ; set s $j
            vwire m3 [expr {$x + $BX}] [expr {$y + 2.4}] [expr {$ty - 0.2}] 0.3
        } else {
            set ty [expr {[chbot 4] + 1.45 + 0.38 * $j}] ; set s [expr {7 + $j}]
            vwire m3 [expr {$x + $BX}] [expr {$y - 2.4}] [expr {$ty + 0.2}] 0.3
        }
        via 2 [expr {$x + $BX}] $ty
        hwire m2 $ty [jogx $s] [expr {$x + $BX}] 0.16
        set slice($s) [list $side $k $ty]
    }
}

# --- bottom-plate switch column -------------------------------------------------------------
# One slice a sampling unit: input gate (NMOS and PMOS) and the two reference switches.

array set slx {N1 -24.0 N2 -22.42 P1 -19.06 P2 -17.28}
array set bus {REFN -24.22 P1D -22.42 VINP -21.4 VINN -20.4 P1DB -19.06 REFP -16.96 AVSS -25.4 AVDD -15.6}

proc slice {s} {
    global slx bus
    lassign $::slice($s) side k ty
    set y [expr {-1.0 - 5.0 * $s}]
    set nr [fet nfet_01v8_lvt 0.84 0.15 1 $slx(N1) $y]
    set ni [fet nfet_01v8_lvt 0.84 0.15 1 $slx(N2) $y]
    set pi [fet pfet_01v8_lvt 1 0.35 1 $slx(P1) $y]
    set pr [fet pfet_01v8_lvt 1 0.35 1 $slx(P2) $y]
    set la [expr {$y + 1.75}] ; set lb [expr {$y + 2.35}]

    # bottom plate
    set x0 [up $nr 1 $la] ; up $ni 0 $la ; up $pi 1 $la ; up $pr 0 $la
    set xj [jogx $s]
    hwire m2 $la $x0 $xj
    via 2 $xj $la
    vwire m3 $xj $la $ty
    via 2 $xj $ty

    # input and references
    set vin [expr {$side eq "p" ? "VINP" : "VINN"}]
    set a [up $ni 1 $lb] ; set b [up $pi 0 $lb]
    hwire m2 $lb $a $b
    via 2 $bus($vin) $lb
    up $nr 0 $lb ; via 2 $bus(REFN) $lb
    up $pr 1 $lb ; via 2 $bus(REFP) $lb

    # gates
    gate $ni [expr {$y - 1.7}] ; via 2 $bus(P1D) [expr {$y - 1.7}]
    gate $pi [expr {$y - 1.8}] ; via 2 $bus(P1DB) [expr {$y - 1.8}]
    set g [gate $nr [expr {$y - 1.7}]]
    pin [string toupper $side]L$k m2 $g [expr {$y - 1.7}]
    set g [gate $pr [expr {$y - 1.8}]]
    pin [string toupper $side]H$k m2 $g [expr {$y - 1.8}]

    tie $nr -1 $bus(AVSS)
    tie $pr 1 $bus(AVDD)
}
for {set s 0} {$s < 14} {incr s} { slice $s }
foreach b {REFN P1D VINP VINN P1DB REFP} {
    vwire m3 $bus($b) -68.0 1.6
    pin $b m3 $bus($b) -30.0
}
vwire m3 $bus(AVSS) -69.7 [expr {[lindex $topshield end] + 0.2}]
vwire m3 $bus(AVDD) -67.0 [expr {$top(AVDD) + 0.2}]
via 2 $bus(AVSS) $top(AVSS)
foreach y $topshield { via 2 $bus(AVSS) $y }
via 2 $bus(AVDD) $top(AVDD)

# --- top-plate and reset switches -----------------------------------------------------------

# phase pairs apart, with AVSS shields between them (as on the top lines)
array set tbus {VCM 79.3 AVSS 80.8 AVDD 87.46 P1 88.3 P1B 89.1 P2 90.7 P2B 91.5 RST 93.1 RSTB 93.9}
set tshield {89.9 92.3}
set tn 82.5
set tp 85.86

# yt, device widths, net on the outer strips, net on the inner strips, gate
set tgs {
    -5.0  6 VCM   tpp   1
    -16.5 6 tpp   sum_n 2
    -28.0 6 VCM   tpn   1
    -39.5 6 tpn   sum_p 2
    -51.5 2 sum_n OUTP  RST
    -58.0 2 sum_p OUTN  RST
}
proc target {net} {
    if {[info exists ::col($net)]} { return [list $::col($net) $::collayer($net)] }
    return [list $::tbus($net) 3]
}
foreach {yt w a b g} $tgs {
    set t [tg $w 0.15 $w 0.35 $tn $tp $yt]
    lassign [target $a] xa la
    lassign [target $b] xb lb
    reach [dict get $t lb] [dict get $t a] $xa $la
    reach [dict get $t la] [dict get $t b] $xb $lb
    if {$g eq "RST"} { set gn RST ; set gp RSTB } else { set gn P$g ; set gp P${g}B }
    reach [dict get $t lc] [dict get $t gn] $tbus($gn) 3
    reach [dict get $t ld] [dict get $t gp] $tbus($gp) 3
    tie [dict get $t n] -1 $tbus(AVSS)
    tie [dict get $t p] 1 $tbus(AVDD)
}
foreach b {AVSS AVDD VCM P1 P2 RST P1B P2B RSTB} {
    vwire m3 $tbus($b) -61.0 [expr {$top($b) + 0.2}]
    via 2 $tbus($b) $top($b)
}
foreach x $tshield {
    vwire m3 $x -61.0 [expr {$top(AVSS) + 0.2}]
    via 2 $x $top(AVSS)
}

# --- OTA ------------------------------------------------------------------------------------
# Folded cascode, negative half on the left, positive on the right; input pair as ABBA.

set xo 107.0
array set obus {AVDD 95.5 AVSS 118.5}
set ys {R1 -11.0 R2 -33.38 R3 -48.735 R4 -56.065 R5 -67.495 R6 -78.925}
array set oy $ys

# odd strips up to level lodd, even strips up to level leven
proc rowbars {d lodd leven} {
    set st [dict get $d strips]
    set e {} ; set o {}
    for {set i 0} {$i < [llength $st]} {incr i} {
        if {$i % 2 == 0} { lappend e [up $d $i $leven] } else { lappend o [up $d $i $lodd] }
    }
    return [list $e $o]
}
proc span {xs} { return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] }

proc pair {dev w l nf y dxc} {
    set left  [fet $dev $w $l $nf [expr {$::xo - $dxc}] $y]
    set right [fet $dev $w $l $nf [expr {$::xo + $dxc}] $y]
    return [list $left $right]
}

# R1 sources: AVDD on the even strips, FOLDN/FOLDP on the odd
lassign [pair pfet_01v8 17 0.5 11 $oy(R1) 4.915] l r
set la [expr {[ringtop $l] + 0.6}] ; set lb [expr {$la + 0.6}]
lassign [rowbars $l $la $lb] le lo
lassign [rowbars $r $la $lb] re ro
hwire m2 $lb $obus(AVDD) [lindex [span $re] 1]
via 2 $obus(AVDD) $lb
hwire m2 $la {*}[span $lo]
hwire m2 $la [expr {$xo + 1.0}] [lindex [span $ro] 1]
via 2 [expr {$xo - 1.0}] $la
via 2 [expr {$xo + 1.0}] $la
set lc [expr {[ringbot $l] - 0.6}]
hwire m2 $lc [gate $l $lc] [gate $r $lc]
pin VBP m2 [expr {$xo - 5.0}] $lc
tie $l -1 $obus(AVDD)
set fold_top $la

# R2 cascodes: FOLD on the even strips, OUT on the odd
lassign [pair pfet_01v8 20 0.5 6 $oy(R2) 2.94] l r
set la [expr {[ringtop $l] + 0.6}] ; set lb [expr {$la + 0.6}]
foreach d [list $l $r] sgn {-1 1} {
    lassign [rowbars $d $lb $la] e o
    hwire m2 $la {*}[span $e] ; via 2 [expr {$xo + $sgn * 1.0}] $la
    hwire m2 $lb {*}[span $o] ; via 2 [expr {$xo + $sgn * 3.7}] $lb
}
set out_top $lb
set lc [expr {[ringbot $l] - 0.6}]
hwire m2 $lc [gate $l $lc] [gate $r $lc]
pin VBPC m2 [expr {$xo - 2.0}] $lc
tie $l -1 $obus(AVDD)

# R3 NMOS cascodes: SINK on the even strips, OUT on the odd
lassign [pair nfet_01v8 3 0.5 6 $oy(R3) 2.94] l r
set la [expr {[ringtop $l] + 0.6}] ; set lb [expr {$la + 0.6}]
foreach d [list $l $r] sgn {-1 1} {
    lassign [rowbars $d $lb $la] e o
    hwire m2 $la {*}[span $e] ; via 2 [expr {$xo + $sgn * 2.5}] $la
    set so [span $o]
    if {$sgn < 0} { hwire m2 $lb $col(OUTN) [lindex $so 1] ; via 2 $col(OUTN) $lb } \
    else { hwire m2 $lb [lindex $so 0] 132.2 ; via 2 132.2 $lb }
    via 2 [expr {$xo + $sgn * 3.7}] $lb
}
set out_bot $lb
set sink_top $la
set lc [expr {[ringbot $l] - 0.6}]
hwire m2 $lc [gate $l $lc] [gate $r $lc]
pin VBNC m2 [expr {$xo - 2.0}] $lc
tie $r 1 $obus(AVSS)

# R4 sinks: AVSS on the even strips, SINK on the odd
lassign [pair nfet_01v8 4 1 6 $oy(R4) 4.44] l r
set la [expr {[ringtop $l] + 0.6}] ; set lb [expr {$la + 0.6}]
lassign [rowbars $l $la $lb] le lo
lassign [rowbars $r $la $lb] re ro
hwire m2 $lb [lindex [span $le] 0] $obus(AVSS) ; via 2 $obus(AVSS) $lb
hwire m2 $la {*}[span $lo] ; via 2 [expr {$xo - 2.5}] $la
hwire m2 $la {*}[span $ro] ; via 2 [expr {$xo + 2.5}] $la
set sink_bot $la
set lc [expr {[ringbot $l] - 0.6}]
hwire m2 $lc [gate $l $lc] 133.8
via 2 133.8 $lc
gate $r $lc
tie $r 1 $obus(AVSS)

# R5 input pair, fingers A B B A A B B A: FOLDN on strips 0 4 8, TAIL on the odd ones, FOLDP on 2 6
set qd [fet nfet_01v8_lvt 10 1 8 $xo $oy(R5)]
set la [expr {[ringtop $qd] + 0.6}] ; set lb [expr {$la + 0.6}] ; set lc [expr {$lb + 0.6}]
set t1 [up $qd 1 $la] ; up $qd 3 $la ; up $qd 5 $la ; set t7 [up $qd 7 $la]
hwire m2 $la $t1 $t7 ; via 2 $xo $la
set f0 [up $qd 0 $lb] ; up $qd 4 $lb ; set f8 [up $qd 8 $lb]
hwire m2 $lb $f0 $f8 ; via 2 [expr {$xo - 1.0}] $lb
set f2 [up $qd 2 $lc] ; set f6 [up $qd 6 $lc]
hwire m2 $lc $f2 $f6 ; via 2 [expr {$xo + 1.0}] $lc
set tail_top $la
set foldn_in $lb ; set foldp_in $lc
set d1 [expr {[ringbot $qd] - 0.6}] ; set d2 [expr {$d1 - 0.6}]
set gb1 [gate $qd $d1 1 {1 2}]
set gb5 [gate $qd $d1 5 {5 6}]
hwire m2 $d1 $gb1 $gb5
reach $d1 $gb1 $col(sum_n) 4
set ga0 [gate $qd $d2 0 {0}]
gate $qd $d2 3 {3 4}
set ga7 [gate $qd $d2 7 {7}]
hwire m2 $d2 $ga0 $ga7
reach $d2 $ga0 $col(sum_p) 4
set sum_bot $d2
tie $qd 1 $obus(AVSS)

# R6 tail: AVSS on the even strips, TAIL on the odd
set td [fet nfet_01v8 4 1 10 $xo $oy(R6)]
set la [expr {[ringtop $td] + 0.6}] ; set lb [expr {$la + 0.6}]
lassign [rowbars $td $la $lb] e o
hwire m2 $lb [lindex [span $e] 0] $obus(AVSS) ; via 2 $obus(AVSS) $lb
hwire m2 $la {*}[span $o] ; via 2 $xo $la
set lc [expr {[ringbot $td] - 0.6}]
hwire m2 $lc [gate $td $lc] [expr {$xo + 2.0}]
pin VBN m2 [expr {$xo + 1.0}] $lc
tie $td 1 $obus(AVSS)

# OTA verticals; the output lines run below the tail
set out_p_y [expr {[ringbot $td] - 1.86}]
set out_n_y [expr {$out_p_y - 0.6}]
vwire m3 [expr {$xo - 1.0}] [expr {$fold_top + 0.2}] [expr {$foldn_in - 0.015}]
vwire m3 [expr {$xo + 1.0}] [expr {$fold_top + 0.2}] [expr {$foldp_in - 0.015}]
vwire m3 [expr {$xo - 3.7}] [expr {$out_top + 0.2}] $out_n_y
vwire m3 [expr {$xo + 3.7}] [expr {$out_top + 0.2}] $out_p_y
vwire m3 [expr {$xo - 2.5}] [expr {$sink_top + 0.2}] [expr {$sink_bot - 0.2}]
vwire m3 [expr {$xo + 2.5}] [expr {$sink_top + 0.2}] [expr {$sink_bot - 0.2}]
vwire m3 $xo [expr {$tail_top + 0.2}] [expr {$oy(R6) + 3.1}]
foreach b {AVDD AVSS} {
    vwire m3 $obus($b) [expr {[ringbot $td] + 0.64}] [expr {$top($b) + 0.2}]
    via 2 $obus($b) $top($b)
}

# outputs: OUTP to the collector below the OTA, OUTN to the CMFB below it
via 2 [expr {$xo + 3.7}] $out_p_y
reach $out_p_y [expr {$xo + 3.7}] $col(OUTP) 3
via 2 [expr {$xo - 3.7}] $out_n_y
reach $out_n_y [expr {$xo - 3.7}] 133.0 3

# --- CMFB -------------------------------------------------------------------------------------
# Sensing and switched capacitors in one column, mirrored about its middle; switches beside it.

array set cbus {TOPP 129.0 BOTP 129.8 TOPN 130.6 BOTN 131.4 OUTP 132.2 OUTN 133.0 VCMFB 133.8
    VCM 134.6 VBCM 135.4 AVSS 136.6 AVDD 143.26 P1 144.1 P1B 144.9 P2 146.5 P2B 147.3 RST 148.9 RSTB 149.7}
set cshield {145.7 148.1}
set cx 124.0
foreach {yc tnet bnet} {-4 TOPP BOTP  -18 OUTP VCMFB  -32 OUTN VCMFB  -46 TOPN BOTN} {
    box [q $cx]um [q $yc]um [q $cx]um [q $yc]um
    getcell mim_unit child 0 0
    identify cm[expr {int(-$yc)}]
    # bottom plate out to the right, top plate up and over
    rect m3 [expr {$cx + 3.2}] [expr {$yc - 1.0}] [expr {$cx + 4.2}] [expr {$yc - 0.4}]
    via 2 [expr {$cx + 3.8}] [expr {$yc - 0.7}]
    reach [expr {$yc - 0.7}] [expr {$cx + 3.8}] $cbus($bnet) 3
    vwire m4 [expr {$cx - 0.73}] $yc [expr {$yc + 4.5}] 1.3
    via 3 [expr {$cx - 0.73}] [expr {$yc + 4.5}]
    via 2 [expr {$cx - 0.73}] [expr {$yc + 4.5}]
    reach [expr {$yc + 4.5}] [expr {$cx - 0.73}] $cbus($tnet) 3
}

set cn 138.3
set cp 141.66
set ctgs {
    -3  TOPP  VCM   P1
    -10 BOTP  VBCM  P1
    -17 TOPN  VCM   P1
    -24 BOTN  VBCM  P1
    -31 TOPP  OUTP  P2
    -38 BOTP  VCMFB P2
    -45 TOPN  OUTN  P2
    -52 BOTN  VCMFB P2
    -59 VCMFB VBCM  RST
}
foreach {yt a b g} $ctgs {
    set t [tg 1 0.15 2 0.35 $cn $cp $yt]
    reach [dict get $t lb] [dict get $t a] $cbus($a) 3
    reach [dict get $t la] [dict get $t b] $cbus($b) 3
    if {$g eq "RST"} { set gp RSTB } else { set gp ${g}B }
    reach [dict get $t lc] [dict get $t gn] $cbus($g) 3
    reach [dict get $t ld] [dict get $t gp] $cbus($gp) 3
    tie [dict get $t n] -1 $cbus(AVSS)
    tie [dict get $t p] 1 $cbus(AVDD)
}
foreach b {TOPP BOTP TOPN BOTN OUTP VCMFB VBCM} {
    vwire m3 $cbus($b) -80.0 1.0
}
vwire m3 $cbus(OUTN) [expr {$out_n_y - 0.9}] 1.0
foreach b {VCM AVSS AVDD P1 P2 RST P1B P2B RSTB} {
    vwire m3 $cbus($b) -62.5 [expr {$top($b) + 0.2}]
    via 2 $cbus($b) $top($b)
}
foreach x $cshield {
    vwire m3 $x -62.5 [expr {$top(AVSS) + 0.2}]
    via 2 $x $top(AVSS)
}
pin VBCM m3 $cbus(VBCM) -20.0

# P2D and P2DB reach no device of this cell
hwire m2 -72.0 -2.0 0.0
pin P2D m2 -1.0 -72.0
hwire m2 -72.8 -2.0 0.0
pin P2DB m2 -1.0 -72.8

# --- collectors, top lines and pins ------------------------------------------------------------

vwire m3 $col(OUTP) [expr {$out_p_y - 0.5}] -4.4
vwire m3 $col(OUTN) -55.6 -14.0
vwire m4 $col(sum_n) [expr {$sum_bot + 0.1}] -9.0 1.3
vwire m4 $col(sum_p) [expr {$sum_bot - 0.5}] -18.6 1.3
vwire m4 $col(tpp) -44.1 0.0 1.3
vwire m4 $col(tpn) -35.1 -23.0 1.3
pin OUTP m3 $col(OUTP) -30.0
pin OUTN m3 $col(OUTN) -30.0

foreach {name y} [array get top] {
    hwire m2 $y $topx1 $topx2 0.4
    pin $name m2 [expr {$topx1 + 0.5}] $y
}
foreach y $topshield { hwire m2 $y $topx1 $topx2 0.4 }

save integ1
gds write integ1.gds
quit -noprompt
