integ2_coef: second integrator, branch coefficients and leak over clocks of known settings
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../cells/dacdrv.spice
.include ../cells/lvlshift.spice
.include ../cells/strongarm.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/integ2.spice

* The second integrator runs clocks of known settings: u1 from the bench, the first-stage code k
* (k ones in T0..T6) and the second-stage bit v2, and u2 = V(U2P) - V(U2N) is read in every P1,
* where OTA2 holds. Each clock's change is fitted, by least squares over 12 clocks, to
*   du2[n] = (leak - 1) * u2[n] + k_s * u1[n] - k_d * VREF * v1[n] - k_f * VREF * v2[n] + c,
* with v1 = (2k - 7)/7 and v2 = +1 when V2 is high. k_s, k_d and k_f are the branch
* coefficients Cs2a/Ci2, Cd2/Ci2 and Cf2/Ci2 as the circuit gives them, each over 1 + mu*(1 + G)
* with OTA2's finite gain; leak is the fraction of u2 kept from one clock to the next; c is the
* step at zero input, mostly OTA2's offset times (Cs2a + Cd2 + Cf2)/Ci2, which the charge
* equation leaves out. The settings give u1 of both signs, k of 1, 2, 5 and 6 each with both v2,
* and u2 of both signs, so the columns are independent. The fit has one column for each code
* k = 1, 2, 5, 6 rather than one for v1, so that the unit errors of Cd2 (20 fF units, 0.16 % each,
* 0.26 mV of step a unit) do not count as residue: k_d and c are then the straight line through the
* four code levels, and dac2_inl_mv the largest level off that line. The figures are printed only
* if the fit reproduces every measured step within 2 mV (resid_mv). At ss_cold, without mismatch,
* the fit left 0.3 mV of residue and set a code level 0.9 mV off the line while Cs2a's sampling gate
* was 1.0/0.15 and 1.5/0.35 lvt (commit 3728865): weak at mid-rail there, it let U1 recover from the
* sampling kick with about 7.6 ns (1.4 kohm and about 26 kohm into 280 fF), so the sampled u1 fell
* short by an amount that depended on u1, and the residue hid the leak term at ss_cold. With the
* gate at 3/0.15 and 4.5/0.35 the fit leaves 0.042 mV and sets the code levels within 0.095 mV of
* the line there, and prints the leak (commit 11453cf, OTA2 at a third of OTA1's current).
* The steps are read as they come: if c carries u2 past 0.45 V (OTA2's linear range at ss_cold
* is about 0.3 V a side), the run is repeated once with u1 shifted by -c/k_s from the first fit.
*
* Neighbours as in the top level: bias, clkgen from a 10 MHz CLK, dacdrv from the codes, and the
* second-stage comparator on U2. The flash is left out (with it, and the earlier settings, a run
* took 75 to 86 s at tt and the figures moved by 3e-4 or less): its ladder stands as an 80 kohm load
* across the reference pins and its VCM output as the bench's 0.9 V through the ladder midpoint's
* 20 kohm and the 40 kohm filter into 3 pF of MIM.
* u1 comes through 1.4 kohm a side, OTA1's output resistance in its hold phase, where Cs2a samples
* it: 1/(beta*gm) with gm = 0.95 mS (input device at the operating point of the loop1 network, tt)
* and beta = Ci1/(Ci1 + input gate) = 700/(700 + 230) fF, the gate estimated as 2/3 Cox W L.
* Through it and the earlier sampling gate U1 recovered from the sampling kick with about 1.4 ns at
* tt and 7.6 ns at ss_cold (above), within the 45 ns of P1. u1 is read 1 ns before P1 falls. The codes
* come through 1 kohm, about the comparators' output buffers, at AVDD level.

.options reltol=1e-4
* KLU instead of Sparse 1.3: signoff sim signoff/scarp.toml integ2_coef --corner tt --samples 0
* read k_s 2.79095, k_d 1.39997, k_f 0.349721, resid_mv 0.0347 in 35 s of CPU with this deck, and
* 2.79114, 1.40006, 0.349722, 0.0359 in 52 s at commit 3728865. Every clock from the third is
* read, and OTA2's common mode is still settling through the first of them (below), so the run
* keeps its clocks and its step limit.
.options klu
.param ucomp=0
.csparam dvddc={dvdd}

* supplies, references and control through the bench's source impedances
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50
RLAD REFP REFN 80k
VVCM VCMS 0 0.9
RVCM VCMS VCM 60k
XCM1 VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCM2 VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCM3 VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
VCLK CLKS 0 pulse(0 {dvdd} 0 1n 1n 49n 100n)
RCLK CLKS CLK 50
* PD low from the start: the operating point has the bias running and VCM settled, which after a
* release would take about 1 us (180 ns from the 60 kohm into 3 pF)
VPD PDS 0 0
RPD PDS PD 50
* RSTI falls while CLK is high; the comparators are enabled at 50 ns and the integrators released
* at the falling CLK edge of 150 ns, so the first integration is the P2 of clock 1
VRST RSTIS 0 pwl(0 {dvdd} 20n {dvdd} 21n 0)
RRST RSTIS RSTI 50

* settings, clock n from n * 100 ns: u1 moves 30 ns before its clock starts, in the P2 before the
* P1 that samples it; the codes move 10 ns into their clock, in P1, and hold through its P2.
* Clocks 3 to 14 are fitted. Clocks 1 and 2 hold u1 = -0.05 V, k = 4, v2 = -1 and u1 = 0.05 V,
* k = 3, v2 = +1, whose steps cancel. OTA2's output common mode comes from 0.78 V in reset to
* within 3 mV of VCM in about eight clocks (the switched-capacitor CMFB); with the earlier set of
* settings, fitting from clock 8 on instead moved the figures by 3e-4 or less and left the ss_cold
* residue as it was, so the fit starts at clock 3.
*   clock   3     4     5     6     7     8     9    10    11    12    13    14
*   u1/V  0.25 -0.25 -0.15  0.15 -0.25  0.25 -0.20  0.20 -0.30  0.30 -0.30  0.30
*   k       6     1     2     5     1     6     2     5     1     6     1     6
*   v2     +1    -1    +1    -1    -1    +1    -1    +1    +1    -1    -1    +1
* The clocks come in pairs whose second clock is the first one negated (u1 -> -u1, k -> 7 - k,
* v2 -> -v2), so u2 comes back to where the pair began whatever the signs of the coefficients:
* it swung within 0.38 V at tt, and within 0.36 V in a run with the Cf2 controls of the two sides
* exchanged (FPH, FPL with FNH, FNL), which read k_f = -0.3498 and the other figures unchanged. In
* the first clock of each pair u1 nearly cancels the first-stage DAC, so that the Cf2 term, 0.28 V,
* is most of its step either way.
VU1P U1PS 0 pwl(0 {0.9+(-0.05+ucomp)/2} 170n {0.9+(-0.05+ucomp)/2} 171n {0.9+(0.05+ucomp)/2} 
+ 270n {0.9+(0.05+ucomp)/2} 271n {0.9+(0.25+ucomp)/2} 370n {0.9+(0.25+ucomp)/2} 
+ 371n {0.9+(-0.25+ucomp)/2} 470n {0.9+(-0.25+ucomp)/2} 471n {0.9+(-0.15+ucomp)/2} 
+ 570n {0.9+(-0.15+ucomp)/2} 571n {0.9+(0.15+ucomp)/2} 670n {0.9+(0.15+ucomp)/2} 
+ 671n {0.9+(-0.25+ucomp)/2} 770n {0.9+(-0.25+ucomp)/2} 771n {0.9+(0.25+ucomp)/2} 
+ 870n {0.9+(0.25+ucomp)/2} 871n {0.9+(-0.2+ucomp)/2} 970n {0.9+(-0.2+ucomp)/2} 
+ 971n {0.9+(0.2+ucomp)/2} 1070n {0.9+(0.2+ucomp)/2} 1071n {0.9+(-0.3+ucomp)/2} 
+ 1170n {0.9+(-0.3+ucomp)/2} 1171n {0.9+(0.3+ucomp)/2} 1270n {0.9+(0.3+ucomp)/2} 
+ 1271n {0.9+(-0.3+ucomp)/2} 1370n {0.9+(-0.3+ucomp)/2} 1371n {0.9+(0.3+ucomp)/2})
VU1N U1NS 0 pwl(0 {0.9-(-0.05+ucomp)/2} 170n {0.9-(-0.05+ucomp)/2} 171n {0.9-(0.05+ucomp)/2} 
+ 270n {0.9-(0.05+ucomp)/2} 271n {0.9-(0.25+ucomp)/2} 370n {0.9-(0.25+ucomp)/2} 
+ 371n {0.9-(-0.25+ucomp)/2} 470n {0.9-(-0.25+ucomp)/2} 471n {0.9-(-0.15+ucomp)/2} 
+ 570n {0.9-(-0.15+ucomp)/2} 571n {0.9-(0.15+ucomp)/2} 670n {0.9-(0.15+ucomp)/2} 
+ 671n {0.9-(-0.25+ucomp)/2} 770n {0.9-(-0.25+ucomp)/2} 771n {0.9-(0.25+ucomp)/2} 
+ 870n {0.9-(0.25+ucomp)/2} 871n {0.9-(-0.2+ucomp)/2} 970n {0.9-(-0.2+ucomp)/2} 
+ 971n {0.9-(0.2+ucomp)/2} 1070n {0.9-(0.2+ucomp)/2} 1071n {0.9-(-0.3+ucomp)/2} 
+ 1170n {0.9-(-0.3+ucomp)/2} 1171n {0.9-(0.3+ucomp)/2} 1270n {0.9-(0.3+ucomp)/2} 
+ 1271n {0.9-(-0.3+ucomp)/2} 1370n {0.9-(-0.3+ucomp)/2} 1371n {0.9-(0.3+ucomp)/2})
VT0 T0S 0 pwl(0 {vdd})
VTB0 TB0S 0 pwl(0 0)
VT1 T1S 0 pwl(0 {vdd} 410n {vdd} 411n 0 510n 0 511n {vdd} 710n {vdd} 711n 0 810n 0 811n {vdd} 
+ 1110n {vdd} 1111n 0 1210n 0 1211n {vdd} 1310n {vdd} 1311n 0 1410n 0 1411n {vdd})
VTB1 TB1S 0 pwl(0 0 410n 0 411n {vdd} 510n {vdd} 511n 0 710n 0 711n {vdd} 810n {vdd} 811n 0 1110n 0 
+ 1111n {vdd} 1210n {vdd} 1211n 0 1310n 0 1311n {vdd} 1410n {vdd} 1411n 0)
VT2 T2S 0 pwl(0 {vdd} 410n {vdd} 411n 0 610n 0 611n {vdd} 710n {vdd} 711n 0 810n 0 811n {vdd} 
+ 910n {vdd} 911n 0 1010n 0 1011n {vdd} 1110n {vdd} 1111n 0 1210n 0 1211n {vdd} 1310n {vdd} 1311n 0 
+ 1410n 0 1411n {vdd})
VTB2 TB2S 0 pwl(0 0 410n 0 411n {vdd} 610n {vdd} 611n 0 710n 0 711n {vdd} 810n {vdd} 811n 0 910n 0 
+ 911n {vdd} 1010n {vdd} 1011n 0 1110n 0 1111n {vdd} 1210n {vdd} 1211n 0 1310n 0 1311n {vdd} 
+ 1410n {vdd} 1411n 0)
VT3 T3S 0 pwl(0 {vdd} 210n {vdd} 211n 0 310n 0 311n {vdd} 410n {vdd} 411n 0 610n 0 611n {vdd} 
+ 710n {vdd} 711n 0 810n 0 811n {vdd} 910n {vdd} 911n 0 1010n 0 1011n {vdd} 1110n {vdd} 1111n 0 
+ 1210n 0 1211n {vdd} 1310n {vdd} 1311n 0 1410n 0 1411n {vdd})
VTB3 TB3S 0 pwl(0 0 210n 0 211n {vdd} 310n {vdd} 311n 0 410n 0 411n {vdd} 610n {vdd} 611n 0 710n 0 
+ 711n {vdd} 810n {vdd} 811n 0 910n 0 911n {vdd} 1010n {vdd} 1011n 0 1110n 0 1111n {vdd} 
+ 1210n {vdd} 1211n 0 1310n 0 1311n {vdd} 1410n {vdd} 1411n 0)
VT4 T4S 0 pwl(0 0 310n 0 311n {vdd} 410n {vdd} 411n 0 610n 0 611n {vdd} 710n {vdd} 711n 0 810n 0 
+ 811n {vdd} 910n {vdd} 911n 0 1010n 0 1011n {vdd} 1110n {vdd} 1111n 0 1210n 0 1211n {vdd} 
+ 1310n {vdd} 1311n 0 1410n 0 1411n {vdd})
VTB4 TB4S 0 pwl(0 {vdd} 310n {vdd} 311n 0 410n 0 411n {vdd} 610n {vdd} 611n 0 710n 0 711n {vdd} 
+ 810n {vdd} 811n 0 910n 0 911n {vdd} 1010n {vdd} 1011n 0 1110n 0 1111n {vdd} 1210n {vdd} 1211n 0 
+ 1310n 0 1311n {vdd} 1410n {vdd} 1411n 0)
VT5 T5S 0 pwl(0 0 310n 0 311n {vdd} 410n {vdd} 411n 0 810n 0 811n {vdd} 910n {vdd} 911n 0 1210n 0 
+ 1211n {vdd} 1310n {vdd} 1311n 0 1410n 0 1411n {vdd})
VTB5 TB5S 0 pwl(0 {vdd} 310n {vdd} 311n 0 410n 0 411n {vdd} 810n {vdd} 811n 0 910n 0 911n {vdd} 
+ 1210n {vdd} 1211n 0 1310n 0 1311n {vdd} 1410n {vdd} 1411n 0)
VT6 T6S 0 pwl(0 0)
VTB6 TB6S 0 pwl(0 {vdd})
VV2 V2S 0 pwl(0 0 210n 0 211n {vdd} 410n {vdd} 411n 0 510n 0 511n {vdd} 610n {vdd} 611n 0 810n 0 
+ 811n {vdd} 910n {vdd} 911n 0 1010n 0 1011n {vdd} 1210n {vdd} 1211n 0 1410n 0 1411n {vdd})
VV2B V2BS 0 pwl(0 {vdd} 210n {vdd} 211n 0 410n 0 411n {vdd} 510n {vdd} 511n 0 610n 0 611n {vdd} 
+ 810n {vdd} 811n 0 910n 0 911n {vdd} 1010n {vdd} 1011n 0 1210n 0 1211n {vdd} 1410n {vdd} 1411n 0)
RU1P U1PS U1P 1.4k
RU1N U1NS U1N 1.4k
RT0 T0S T0 1k
RT1 T1S T1 1k
RT2 T2S T2 1k
RT3 T3S T3 1k
RT4 T4S T4 1k
RT5 T5S T5 1k
RT6 T6S T6 1k
RTB0 TB0S TB0 1k
RTB1 TB1S TB1 1k
RTB2 TB2S TB2 1k
RTB3 TB3S TB3 1k
RTB4 TB4S TB4 1k
RTB5 TB5S TB5 1k
RTB6 TB6S TB6 1k
RV2 V2S V2 1k
RV2B V2BS V2B 1k

Xbias PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD AVSS bias
* no flash here: its flags stand decided, so P1 waits on the stage-2 comparator alone
VRDY RDY 0 {vdd}
VRDYB RDYB 0 0
Xclk CLK RSTI RDY RDYB RD2 DN2 P1 P1B P1D P1DB P2 P2B P2D P2DB CKC RST RSTB DVDD DVSS clkgen
Xdac T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 V2 V2B P2D
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL TD0 TD1 TD2 TD3 TD4 TD5 TD6 V2D DVDD DVSS dacdrv
Xint2 U1P U1N REFP REFN VCM U2P U2N P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL
+ VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD AVSS integ2
Xcmp2 U2P U2N VCM VCM CKC Q2 Q2B DN2 RD2 AVDD AVSS strongarm

.control
save v(U1P) v(U1N) v(U2P) v(U2N) v(REFP) v(REFN) v(P1)

* A vector made after an analysis vanishes with that analysis's plot, so all of them are made here.
* the settings as vectors for the fit: u1 at the source (V), k, v2
let su1 = vector(12)
let sk = vector(12)
let sv2 = vector(12)
let su1[0] = 0.25
let sk[0] = 6
let sv2[0] = 1
let su1[1] = -0.25
let sk[1] = 1
let sv2[1] = -1
let su1[2] = -0.15
let sk[2] = 2
let sv2[2] = 1
let su1[3] = 0.15
let sk[3] = 5
let sv2[3] = -1
let su1[4] = -0.25
let sk[4] = 1
let sv2[4] = -1
let su1[5] = 0.25
let sk[5] = 6
let sv2[5] = 1
let su1[6] = -0.2
let sk[6] = 2
let sv2[6] = -1
let su1[7] = 0.2
let sk[7] = 5
let sv2[7] = 1
let su1[8] = -0.3
let sk[8] = 1
let sv2[8] = 1
let su1[9] = 0.3
let sk[9] = 6
let sv2[9] = -1
let su1[10] = -0.3
let sk[10] = 1
let sv2[10] = -1
let su1[11] = 0.3
let sk[11] = 6
let sv2[11] = 1
let nc = 12
let nu = 7
let first = 3
let r = vector(13) * 0
let u1m = vector(12) * 0
let y = vector(12) * 0
let x = vector(84) * 0
let m = vector(63) * 0
let th = vector(7) * 0
let e = vector(12) * 0
let lv = vector(4) * 0
let lx = vector(4) * 0
let inl = vector(4) * 0
let vh = dvddc / 2
let vref = 0
let rmax = 0
let emax = 0
let erms = 0
let sl = 0
let ks = 0
let kd = 0
let kf = 0
let c0 = 0
let ucv = 0
let pass = 0
let tr = 0
let i = 0
let j = 0
let c = 0
let rr = 0
let s = 0
let p = 0
let f = 0

while pass < 2
  alterparam ucomp = $&ucv
  reset
  tran 0.2n 1550n 0 0.5n
  let u2d = v(U2P) - v(U2N)
  let u1d = v(U1P) - v(U1N)
  let vrd = v(REFP) - v(REFN)
  meas tran vrm avg vrd from=300n to=1500n
  let vref = vrm

  * u2 45 ns into clocks 3 to 15, in P1, where OTA2 holds; u1 1 ns before P1 falls, when Cs2a's
  * top plate opens and its charge is sampled (at the crossing itself the opening kicks U1)
  let j = 0
  while j < 13
    let tr = (first + j) * 100n + 45n
    meas tran a find u2d at=$&tr
    let r[j] = a
    if j < nc
      meas tran tf when v(P1)=$&vh fall=1 td=$&tr
      let tf = tf - 1n
      meas tran b find u1d at=$&tf
      let u1m[j] = b
    end
    let j = j + 1
  end
  let rmax = vecmax(abs(r))

  * rows of the fit: u2, u1, -VREF*v2 and one column for each code k = 1, 2, 5, 6, whose
  * coefficient d_k = c - k_d * VREF * v1 takes up the first-stage DAC with its unit errors
  let j = 0
  while j < nc
    let x[j*nu] = r[j]
    let x[j*nu+1] = u1m[j]
    let x[j*nu+2] = -vref * sv2[j]
    let x[j*nu+3] = abs(sk[j] - 1) lt 0.5
    let x[j*nu+4] = abs(sk[j] - 2) lt 0.5
    let x[j*nu+5] = abs(sk[j] - 5) lt 0.5
    let x[j*nu+6] = abs(sk[j] - 6) lt 0.5
    let y[j] = r[j+1] - r[j]
    let j = j + 1
  end

  * normal equations [A | b | e0], with the unit vector e0 for the variance of the leak
  let i = 0
  while i < nu
    let c = 0
    while c < nu
      let s = 0
      let j = 0
      while j < nc
        let s = s + x[j*nu+i] * x[j*nu+c]
        let j = j + 1
      end
      let m[i*9+c] = s
      let c = c + 1
    end
    let s = 0
    let j = 0
    while j < nc
      let s = s + x[j*nu+i] * y[j]
      let j = j + 1
    end
    let m[i*9+7] = s
    let m[i*9+8] = 0
    let i = i + 1
  end
  let m[8] = 1

  * Gauss-Jordan; the matrix is symmetric positive definite, so no pivoting
  let i = 0
  while i < nu
    let p = m[i*9+i]
    let c = 0
    while c < 9
      let m[i*9+c] = m[i*9+c] / p
      let c = c + 1
    end
    let rr = 0
    while rr < nu
      if abs(rr - i) > 0.5
        let f = m[rr*9+i]
        let c = 0
        while c < 9
          let m[rr*9+c] = m[rr*9+c] - f * m[i*9+c]
          let c = c + 1
        end
      end
      let rr = rr + 1
    end
    let i = i + 1
  end
  let i = 0
  while i < nu
    let th[i] = m[i*9+7]
    let i = i + 1
  end

  * residues, and the standard error of the leak
  let j = 0
  while j < nc
    let s = 0
    let c = 0
    while c < nu
      let s = s + x[j*nu+c] * th[c]
      let c = c + 1
    end
    let e[j] = y[j] - s
    let j = j + 1
  end
  let emax = vecmax(abs(e))
  let erms = sqrt(mean(e * e) * nc / (nc - nu))
  let sl = erms * sqrt(m[8])

  * k_d and c from the four code levels, -VREF*v1 = (5, 3, -3, -5) * VREF/7, whose mean is zero
  let lx[0] = 5 * vref / 7
  let lx[1] = 3 * vref / 7
  let lx[2] = -3 * vref / 7
  let lx[3] = -5 * vref / 7
  let lv[0] = th[3]
  let lv[1] = th[4]
  let lv[2] = th[5]
  let lv[3] = th[6]
  let c0 = mean(lv)
  let kd = mean(lx * lv) / mean(lx * lx)
  let inl = lv - c0 - kd * lx
  let ks = th[1]
  let kf = th[2]

  if rmax > 0.45
    if pass = 0
      let ucv = -c0 / ks
      let pass = 1
    else
      let pass = 2
    end
  else
    let pass = 2
  end
end

let lk = 1 + th[0]
let c_mv = c0 * 1000
let emax_mv = emax * 1000
let inl_mv = vecmax(abs(inl)) * 1000
let rmax_v = rmax
let sl_rel = sl / abs(th[0])
echo "u2max_v = $&rmax_v"
echo "resid_mv = $&emax_mv"
if rmax < 0.45
  if emax < 2m
    echo "k_s = $&ks"
    echo "k_d = $&kd"
    echo "k_f = $&kf"
    echo "vref_v = $&vref"
    echo "step0_mv = $&c_mv"
    echo "dac2_inl_mv = $&inl_mv"
    echo "leak_sigma_rel = $&sl_rel"
    * the leak only if the fit determines it to 20 % of (1 - leak) or better
    if sl_rel < 0.2
      echo "leak = $&lk"
    end
  end
end
.endc
.end
