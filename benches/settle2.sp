settle2: second integrator, largest step of normal conversion
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../cells/dacdrv.spice
.include ../cells/lvlshift.spice
.include ../cells/strongarm.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/integ2.spice

* integ2 integrates k_s u1 - k_d VREF v1 - k_f VREF v2 in P2, that is 0.28 V (4 (w1 - v1) - v2)
* with w1 = u1/(G1 VREF). The flash leaves |w1 - v1| at most 1/7 (half its LSB) in normal
* conversion, so the largest step is 0.28 V x 11/7 = 0.44 V, 0.55 FS: w1 at a flash threshold and v2
* against it. The bench takes w1 = 6/7 (u1 = 0.343 V, the largest threshold below full scale, so
* Cs2a samples the largest u1 of such a step) against k = 6 (v1 = 5/7) and v2 = -1. Cs2a's and
* Cd2's charges then nearly cancel, and the net charge makes the step.
* The output is read 40 ns into integ2's first integration phase after release, as the settle bench
* reads integ1, and compared with its value 5 ns before the end of that phase, 500 ns long; the
* figures are in FS = 0.8 V: err_pct the error (absolute, % FS), step_fs the settled step (signed).
*
* Neighbours as in integ2_coef: bias, clkgen, dacdrv from the codes, the stage-2 comparator on U2,
* u1 through 1.4 kohm a side (OTA1's output resistance in its hold phase), the flash as its loads
* on the reference pins and VCM.
* CLK runs two 100 ns clocks and then stays low for 500 ns: RSTI falls at 20 ns, the comparators
* are enabled at 50 ns, Cs2a samples u1 in the P1 from 100 ns, and the integrators are released at
* the falling edge of 150 ns into the long P2. With u1 held, OTA2's output common mode comes from
* its reset value in that phase as it would after any release.

.options reltol=1e-4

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
VCLK CLKS 0 pwl(0 0 1n {dvdd} 50n {dvdd} 51n 0 100n 0 101n {dvdd} 150n {dvdd} 151n 0 650n 0 651n {dvdd})
RCLK CLKS CLK 50
VPD PDS 0 0
RPD PDS PD 50
VRST RSTIS 0 pwl(0 {dvdd} 20n {dvdd} 21n 0)
RRST RSTIS RSTI 50

* u1 = 0.4 V x 6/7, code k = 6, v2 = -1
VU1P U1PS 0 {0.9 + 0.2*6/7}
VU1N U1NS 0 {0.9 - 0.2*6/7}
RU1P U1PS U1P 1.4k
RU1N U1NS U1N 1.4k
VT0 T0S 0 {vdd}
VT1 T1S 0 {vdd}
VT2 T2S 0 {vdd}
VT3 T3S 0 {vdd}
VT4 T4S 0 {vdd}
VT5 T5S 0 {vdd}
VT6 T6S 0 0
VTB0 TB0S 0 0
VTB1 TB1S 0 0
VTB2 TB2S 0 0
VTB3 TB3S 0 0
VTB4 TB4S 0 0
VTB5 TB5S 0 0
VTB6 TB6S 0 {vdd}
VV2 V2S 0 0
VV2B V2BS 0 {vdd}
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
save v(U2P) v(U2N) v(P2) v(RST) v(DVDD)
tran 0.1n 700n 0 0.2n
let u2 = v(U2P) - v(U2N)
let half = 0.5*v(DVDD)[0]
meas tran t_rst when v(RST)=$&half fall=1
meas tran t_p2 when v(P2)=$&half rise=1 from=$&t_rst
meas tran t_end when v(P2)=$&half fall=1 from=$&t_p2
let t_0 = t_p2 - 1n
let t_40 = t_p2 + 40n
let t_settled = t_end - 5n
meas tran u_0 find u2 at=$&t_0
meas tran u_40 find u2 at=$&t_40
meas tran u_end find u2 at=$&t_settled
let err = 100*abs(u_40 - u_end)/0.8
let step_fs = (u_end - u_0)/0.8
echo "err_pct = $&err"
echo "step_fs = $&step_fs"
.endc
.end
