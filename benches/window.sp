window: the decision window, clkgen gating P1 on the comparators' flags
* clkgen, the flash and the stage-2 comparator wired as in the top level, each flag into clkgen.
* Each clock one flash comparator and the stage-2 comparator decide at 1 mV from their trip
* points, found first by bisection in the same sequence. margin_ns is the smallest time over the
* clocks from the last comparator output change after CK_CMP rises (T0..T6, TB0..TB6, V2, V2B
* through AVDD/2) to the next rise of P1D (DVDD/2); gap_ns the smallest time from the fall of P2
* to the rise of P1D; decision_ns the slowest clock's time from CK_CMP to its last output change;
* p2width_ns and nonoverlap_ns the narrowest P2 and the shortest P1D-fall to P2-rise, over the clocks.
.include ../cells/flash.spice

* sub-mV decisions need tighter tolerances than the default 1e-3
.options reltol=1e-4
.options klu

* differential u1 (s) and u2 (e) at decision m = 1..16, set by the control section
.param s1=-0.4 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0.4 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0 s16=0
.param e1=-0.02 e2=0 e3=0.02 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0 e10=0 e11=0 e12=0 e13=0 e14=0 e15=0 e16=0

* supplies and references through the pin impedances
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50
VPD PDS 0 0
RPD PDS PD 50

* clock through 50 ohm; rising edges at 20 ns + n * 100 ns
VCLK CLKS 0 pulse(0 {dvdd} 20n 1n 1n 49n 100n)
RCLK CLKS CLK 50

* RSTI falls just after a rising CLK edge, as the logic's flop releases it; the comparators are
* enabled at the falling edge at 270 ns, and decision m comes at the rising edge at 220 + 100 m ns
VRST RSTI 0 pwl(0 {dvdd} 221n {dvdd} 221.2n 0)

* u1 through the first OTA's output resistance, about 1 kohm
* Each level moves while CLK is low, 20 ns after its falling edge, as u1 does while it integrates.
VU1P U1PS 0 pwl(0 {0.9+s1/2} 390n {0.9+s1/2} 392n {0.9+s2/2} 490n {0.9+s2/2} 492n {0.9+s3/2} 
+ 590n {0.9+s3/2} 592n {0.9+s4/2} 690n {0.9+s4/2} 692n {0.9+s5/2} 790n {0.9+s5/2} 792n {0.9+s6/2} 
+ 890n {0.9+s6/2} 892n {0.9+s7/2} 990n {0.9+s7/2} 992n {0.9+s8/2} 
+ 1090n {0.9+s8/2} 1092n {0.9+s9/2} 1190n {0.9+s9/2} 1192n {0.9+s10/2} 
+ 1290n {0.9+s10/2} 1292n {0.9+s11/2} 1390n {0.9+s11/2} 1392n {0.9+s12/2} 
+ 1490n {0.9+s12/2} 1492n {0.9+s13/2} 1590n {0.9+s13/2} 1592n {0.9+s14/2} 
+ 1690n {0.9+s14/2} 1692n {0.9+s15/2} 1790n {0.9+s15/2} 1792n {0.9+s16/2})
VU1N U1NS 0 pwl(0 {0.9-s1/2} 390n {0.9-s1/2} 392n {0.9-s2/2} 490n {0.9-s2/2} 492n {0.9-s3/2} 
+ 590n {0.9-s3/2} 592n {0.9-s4/2} 690n {0.9-s4/2} 692n {0.9-s5/2} 790n {0.9-s5/2} 792n {0.9-s6/2} 
+ 890n {0.9-s6/2} 892n {0.9-s7/2} 990n {0.9-s7/2} 992n {0.9-s8/2} 
+ 1090n {0.9-s8/2} 1092n {0.9-s9/2} 1190n {0.9-s9/2} 1192n {0.9-s10/2} 
+ 1290n {0.9-s10/2} 1292n {0.9-s11/2} 1390n {0.9-s11/2} 1392n {0.9-s12/2} 
+ 1490n {0.9-s12/2} 1492n {0.9-s13/2} 1590n {0.9-s13/2} 1592n {0.9-s14/2} 
+ 1690n {0.9-s14/2} 1692n {0.9-s15/2} 1790n {0.9-s15/2} 1792n {0.9-s16/2})
RU1P U1PS U1P 1k
RU1N U1NS U1N 1k

* u2 through OTA2's output impedance, as in offset2: 3.3 kohm and 150 fF a side
VU2P U2PS 0 pwl(0 {0.9+e1/2} 390n {0.9+e1/2} 392n {0.9+e2/2} 490n {0.9+e2/2} 492n {0.9+e3/2} 
+ 590n {0.9+e3/2} 592n {0.9+e4/2} 690n {0.9+e4/2} 692n {0.9+e5/2} 790n {0.9+e5/2} 792n {0.9+e6/2} 
+ 890n {0.9+e6/2} 892n {0.9+e7/2} 990n {0.9+e7/2} 992n {0.9+e8/2} 
+ 1090n {0.9+e8/2} 1092n {0.9+e9/2} 1190n {0.9+e9/2} 1192n {0.9+e10/2} 
+ 1290n {0.9+e10/2} 1292n {0.9+e11/2} 1390n {0.9+e11/2} 1392n {0.9+e12/2} 
+ 1490n {0.9+e12/2} 1492n {0.9+e13/2} 1590n {0.9+e13/2} 1592n {0.9+e14/2} 
+ 1690n {0.9+e14/2} 1692n {0.9+e15/2} 1790n {0.9+e15/2} 1792n {0.9+e16/2})
VU2N U2NS 0 pwl(0 {0.9-e1/2} 390n {0.9-e1/2} 392n {0.9-e2/2} 490n {0.9-e2/2} 492n {0.9-e3/2} 
+ 590n {0.9-e3/2} 592n {0.9-e4/2} 690n {0.9-e4/2} 692n {0.9-e5/2} 790n {0.9-e5/2} 792n {0.9-e6/2} 
+ 890n {0.9-e6/2} 892n {0.9-e7/2} 990n {0.9-e7/2} 992n {0.9-e8/2} 
+ 1090n {0.9-e8/2} 1092n {0.9-e9/2} 1190n {0.9-e9/2} 1192n {0.9-e10/2} 
+ 1290n {0.9-e10/2} 1292n {0.9-e11/2} 1390n {0.9-e11/2} 1392n {0.9-e12/2} 
+ 1490n {0.9-e12/2} 1492n {0.9-e13/2} 1590n {0.9-e13/2} 1592n {0.9-e14/2} 
+ 1690n {0.9-e14/2} 1692n {0.9-e15/2} 1790n {0.9-e15/2} 1792n {0.9-e16/2})
RU2P U2PS U2P 3.3k
RU2N U2NS U2N 3.3k
CU2P U2P 0 150f
CU2N U2N 0 150f

* the three blocks as in the top level
XF U1P U1N REFP REFN PD CKC T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VCM FRDY FRDYB AVDD 0 flash
Xcmp2 U2P U2N VCM VCM CKC V2 V2B DN2 RD2 AVDD 0 strongarm
Xg CLK RSTI FRDY FRDYB RD2 DN2 P1 P1B P1D P1DB P2 P2B P2D P2DB CKC RST RSTB DVDD 0 clkgen

* flag wires from the flash and the stage-2 comparator to clkgen, estimated
CWRDY FRDY 0 15f
CWRDYB FRDYB 0 15f
CWRD2 RD2 0 15f
CWDN2 DN2 0 15f

* phase loads as in the clkgen bench: switch gates of both integrators (estimate); on P1, P2 and
* their complements the extracted integ1 alone has 65 to 68 fF of wiring besides its gates
Cp1 P1 0 130f
Cp1b P1B 0 130f
Cp1d P1D 0 120f
Cp1db P1DB 0 120f
Cp2 P2 0 130f
Cp2b P2B 0 130f
Cp2d P2D 0 20f
Cp2db P2DB 0 20f
Crst RST 0 60f
Crstb RSTB 0 60f
* CK_CMP carries the eight comparators' clock buffers here; the wire across the flash, estimated
Cckw CKC 0 25f

* flash outputs as in offset: about 8 sc_hd inputs and their wire, estimated
CLT0 T0 0 30f
CLB0 TB0 0 30f
CLT1 T1 0 30f
CLB1 TB1 0 30f
CLT2 T2 0 30f
CLB2 TB2 0 30f
CLT3 T3 0 30f
CLB3 TB3 0 30f
CLT4 T4 0 30f
CLB4 TB4 0 30f
CLT5 T5 0 30f
CLB5 TB5 0 30f
CLT6 T6 0 30f
CLB6 TB6 0 30f

* V2 and V2B as in offset2: dacdrv's Cf2 pair with the first-stage codes and P2D held low, as
* they are at the decision, and 15 and 5 fF of wire
VTLO TLO 0 0
VTHI THI 0 {vdd}
VP2DL P2DL 0 0
Xdac TLO TLO TLO TLO TLO TLO TLO THI THI THI THI THI THI THI V2 V2B P2DL
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL TD0 TD1 TD2 TD3 TD4 TD5 TD6 V2D DVDD 0 dacdrv
CLV2 V2 0 15f
CLV2B V2B 0 5f

.csparam vddc={vdd}
.csparam dvddc={dvdd}

.control
set num_threads=1
save v(CLK) v(CKC) v(P1D) v(P2) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6)
+ v(TB0) v(TB1) v(TB2) v(TB3) v(TB4) v(TB5) v(TB6) v(V2) v(V2B)

* A vector made after an analysis vanishes with that analysis's plot, so all of them are made here.
* ideal thresholds (k - 3) * VREF / 7 at the bench reference
let th = (vector(7) - 3) * 0.8 / 7
* trip points: flash rising after a low decision (lo1, hi1), falling after a high one (lo2, hi2);
* stage 2 likewise (loa, hia; lob, hib); bisection over +-8 mV
let lo1 = th - 0.008
let hi1 = th + 0.008
let lo2 = th - 0.008
let hi2 = th + 0.008
let loa = -0.008
let hia = 0.008
let lob = -0.008
let hib = 0.008
let trip1 = th
let trip2 = th
let tripa = 0
let tripb = 0
let vh = vddc / 2
let dh = dvddc / 2
let mid = 0
let n = 0
let m = 0
let kt = 0
let q = 0
let bad = 0
let iter = 0
let tread = 0
let tclk = 0
let tw = 0
let tb = 0
let tck = 0
let tlast = 0
let changed = 0
let nchg = 0
let nclk = 0
let margin = 1
let gap = 1
let gapmax = 0
let tdec = 0
let p2wid = 1
let nov = 1
let edge = 0
let tp2rprev = 0
let x = 0
let qa = 0
let qb = 0
let qmax = 0
let qmin = 0

* bisection: decision 1 sets every comparator low, decisions 2-8 test comparators 0-6 going up,
* decision 9 sets them high and 10-16 test comparators 6-0 going down; stage 2 is set low at
* decision 1, tested at 2, set high at 3 and tested at 4. Outputs are read 45 ns after CLK rises.
while iter < 6
  foreach k 0 1 2 3 4 5 6
    let m = $k + 2
    let mid = (lo1[$k] + hi1[$k]) / 2
    alterparam s$&m = $&mid
    let m = 16 - $k
    let mid = (lo2[$k] + hi2[$k]) / 2
    alterparam s$&m = $&mid
  end
  let mid = (loa + hia) / 2
  alterparam e2 = $&mid
  let mid = (lob + hib) / 2
  alterparam e4 = $&mid
  reset
  * the bisection reads only which way each comparator decided, 45 ns after CLK rises, so its
  * steps are left to the truncation error at reltol 1e-4; the timed run below keeps 0.5 ns.
  * signoff sim signoff/scarp.toml window --corner tt --samples 0 --at vdd=1.62 --at dvdd=1.98:
  * every trip point as with 0.5 ns, margin 2.277 ns, 457 s of CPU with this deck; 2.276 ns,
  * 599 s at commit 3728865. At ss_cold one trip point of the 16 moved by one step (0.25 mV) and
  * the figures by 0.001 ns or less.
  tran 0.2n 1870n 0 5n
  foreach k 0 1 2 3 4 5 6
    meas tran q find v(T$k) at=365n
    if q > vh
      let bad = bad + 1
    end
    meas tran q find v(T$k) at=1165n
    if q < vh
      let bad = bad + 1
    end
    let tread = 465n + 100n * $k
    meas tran q find v(T$k) at=$&tread
    let mid = (lo1[$k] + hi1[$k]) / 2
    if q > vh
      let hi1[$k] = mid
    else
      let lo1[$k] = mid
    end
    let tread = 1865n - 100n * $k
    meas tran q find v(T$k) at=$&tread
    let mid = (lo2[$k] + hi2[$k]) / 2
    if q > vh
      let hi2[$k] = mid
    else
      let lo2[$k] = mid
    end
  end
  meas tran q find v(V2) at=365n
  if q > vh
    let bad = bad + 1
  end
  meas tran q find v(V2) at=565n
  if q < vh
    let bad = bad + 1
  end
  meas tran q find v(V2) at=465n
  let mid = (loa + hia) / 2
  if q > vh
    let hia = mid
  else
    let loa = mid
  end
  meas tran q find v(V2) at=665n
  let mid = (lob + hib) / 2
  if q > vh
    let hib = mid
  else
    let lob = mid
  end
  let iter = iter + 1
end
let trip1 = (lo1 + hi1) / 2
let trip2 = (lo2 + hi2) / 2
let tripa = (loa + hia) / 2
let tripb = (lob + hib) / 2
let edge = vecmax(abs(trip1 - th))
let x = vecmax(abs(trip2 - th))
let edge = max(edge, x)
let x = max(abs(tripa), abs(tripb))
let edge = max(edge, x)
foreach k 0 1 2 3 4 5 6
  let x = (trip1[$k] - th[$k]) * 1000
  let n = (trip2[$k] - th[$k]) * 1000
  echo "comparator $k: trip point $&x mV from its threshold rising, $&n mV falling"
end
let x = tripa * 1000
let n = tripb * 1000
echo "stage 2: trip point $&x mV rising, $&n mV falling"

* the window: 1 mV beyond each trip point, so that each clock one flash comparator and the stage-2
* comparator change their outputs at 1 mV of overdrive
foreach k 0 1 2 3 4 5 6
  let m = $k + 2
  let mid = trip1[$k] + 0.001
  alterparam s$&m = $&mid
  let m = 16 - $k
  let mid = trip2[$k] - 0.001
  alterparam s$&m = $&mid
end
foreach m 2 4 6 8 10 12 14 16
  let mid = tripa + 0.001
  alterparam e$m = $&mid
end
foreach m 3 5 7 9 11 13 15
  let mid = tripb - 0.001
  alterparam e$m = $&mid
end
reset
tran 0.2n 1900n 0 0.5n

* every clock after the comparators are enabled, decisions 1 to 16
foreach m 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tclk = 220n + 100n * $m
  let tw = tclk - 1n
  let tck = -1
  let tp2f = -1
  let tp1dr = -1
  meas tran tck when v(CKC)=$&dh rise=1 td=$&tw
  meas tran tp2f when v(P2)=$&dh fall=1 td=$&tw
  meas tran tp1dr when v(P1D)=$&dh rise=1 td=$&tw
  let tw = tclk + 30n
  let tp1df = -1
  let tp2r = -1
  meas tran tp1df when v(P1D)=$&dh fall=1 td=$&tw
  meas tran tp2r when v(P2)=$&dh rise=1 td=$&tw
  if tck < tclk
    let bad = bad + 1
  end
  if tp2f < tclk
    let bad = bad + 1
  end
  if tp1dr < tck
    let bad = bad + 1
  end
  if tp1df < tclk
    let bad = bad + 1
  end
  if tp2r < tp1df
    let bad = bad + 1
  end
  let x = (tp1dr - tp2f) * 1e9
  let gap = min(gap, x)
  if $m = 1
    let gap = x
  end
  let gapmax = max(gapmax, x)
  let x = (tp2r - tp1df) * 1e9
  let nov = min(nov, x)
  if $m = 1
    let nov = x
  end
  if $m > 1
    let x = (tp2f - tp2rprev) * 1e9
    let p2wid = min(p2wid, x)
    if $m = 2
      let p2wid = x
    end
  end
  let tp2rprev = tp2r
  * last output change between CK_CMP's rise and CLK's fall, over the outputs that changed or crossed
  let tw = tclk + 45n
  let tlast = 0
  let changed = 0
  foreach node T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 V2 V2B
    meas tran qb find v($node) at=$&tck
    meas tran qa find v($node) at=$&tw
    meas tran qmax max v($node) from=$&tck to=$&tw
    meas tran qmin min v($node) from=$&tck to=$&tw
    let x = 0
    if qb > vh
      if qmin < vh
        let x = 1
      end
    else
      if qmax > vh
        let x = 1
      end
    end
    if x = 1
      let tq = -1
      meas tran tq when v($node)=$&vh cross=last from=$&tck to=$&tw
      if tq < tck
        let bad = bad + 1
      end
      let tlast = max(tlast, tq)
      let changed = changed + 1
    end
  end
  * the tested flash comparator's pair and, from decision 2 on, V2 and V2B must have changed
  let kt = -1
  if $m > 1
    if $m < 9
      let kt = $m - 2
    end
  end
  if $m > 9
    let kt = 16 - $m
  end
  if kt >= 0
    meas tran qb find v(T$&kt) at=$&tck
    meas tran qa find v(T$&kt) at=$&tw
    let x = (qb - vh) * (qa - vh)
    if x >= 0
      let bad = bad + 1
      echo "decision $m: comparator $&kt did not change"
    end
    meas tran qb find v(TB$&kt) at=$&tck
    meas tran qa find v(TB$&kt) at=$&tw
    let x = (qb - vh) * (qa - vh)
    if x >= 0
      let bad = bad + 1
      echo "decision $m: comparator $&kt did not change"
    end
  end
  if $m > 1
    meas tran qb find v(V2) at=$&tck
    meas tran qa find v(V2) at=$&tw
    let x = (qb - vh) * (qa - vh)
    if x >= 0
      let bad = bad + 1
      echo "decision $m: the stage-2 comparator did not change"
    end
    meas tran qb find v(V2B) at=$&tck
    meas tran qa find v(V2B) at=$&tw
    let x = (qb - vh) * (qa - vh)
    if x >= 0
      let bad = bad + 1
      echo "decision $m: the stage-2 comparator did not change"
    end
  end
  if changed > 0
    let nchg = nchg + 1
    let x = (tp1dr - tlast) * 1e9
    let n = (tlast - tck) * 1e9
    echo "decision $m: last output change $&n ns after CK_CMP, $&x ns before P1D rises"
    let margin = min(margin, x)
    if nchg = 1
      let margin = x
    end
    let tdec = max(tdec, n)
  end
end

* valid only if every forced decision came out right, every trip point lies inside the window and
* every tested output changed
if bad = 0
  if edge < 0.0075
    echo "margin_ns = $&margin"
    echo "gap_ns = $&gap"
    echo "gap_max_ns = $&gapmax"
    echo "decision_ns = $&tdec"
    echo "p2width_ns = $&p2wid"
    echo "nonoverlap_ns = $&nov"
  else
    echo "a trip point lies at the edge of the +-8 mV window"
  end
else
  echo "$&bad checks failed: a forced decision, a phase edge or a tested output"
end
.endc

.end
