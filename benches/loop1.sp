loop1: first-integrator OTA and CMFB loops in the integration phase
.include ../cells/flash.spice

* supplies, references and bias
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VPD PDS 0 0
RPD PDS PD 50
XBIAS PD VBN VBNC VBP VBPC VBCM AVDD 0 bias
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50
VVCM VCMS 0 0.9
RVCM VCMS VCM 50

* phases held in P2, reset off
VP1 P1 0 0
VP1B P1B 0 {dvdd}
VP2 P2 0 {dvdd}
VP2B P2B 0 0
VRST RST 0 0
VRSTB RSTB 0 {dvdd}

* input arrays, 7 x 50 fF a side at code 4, input switches open and bottom plates on REFP or REFN
XCSP0 TOPP BSP0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP0N BSP0 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP0P BSP0 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP0H BSP0 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP0L BSP0 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP0 BSP0 0 3f
XCSP1 TOPP BSP1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP1N BSP1 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP1P BSP1 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP1H BSP1 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP1L BSP1 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP1 BSP1 0 3f
XCSP2 TOPP BSP2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP2N BSP2 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP2P BSP2 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP2H BSP2 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP2L BSP2 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP2 BSP2 0 3f
XCSP3 TOPP BSP3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP3N BSP3 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP3P BSP3 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP3H BSP3 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP3L BSP3 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP3 BSP3 0 3f
XCSP4 TOPP BSP4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP4N BSP4 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP4P BSP4 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP4H BSP4 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP4L BSP4 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP4 BSP4 0 3f
XCSP5 TOPP BSP5 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP5N BSP5 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP5P BSP5 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP5H BSP5 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP5L BSP5 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP5 BSP5 0 3f
XCSP6 TOPP BSP6 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIP6N BSP6 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIP6P BSP6 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP6H BSP6 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRP6L BSP6 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSP6 BSP6 0 3f
XCSN0 TOPN BSN0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN0N BSN0 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN0P BSN0 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN0H BSN0 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN0L BSN0 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN0 BSN0 0 3f
XCSN1 TOPN BSN1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN1N BSN1 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN1P BSN1 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN1H BSN1 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN1L BSN1 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN1 BSN1 0 3f
XCSN2 TOPN BSN2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN2N BSN2 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN2P BSN2 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN2H BSN2 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN2L BSN2 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN2 BSN2 0 3f
XCSN3 TOPN BSN3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN3N BSN3 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN3P BSN3 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN3H BSN3 DVDD REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN3L BSN3 DVDD REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN3 BSN3 0 3f
XCSN4 TOPN BSN4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN4N BSN4 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN4P BSN4 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN4H BSN4 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN4L BSN4 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN4 BSN4 0 3f
XCSN5 TOPN BSN5 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN5N BSN5 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN5P BSN5 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN5H BSN5 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN5L BSN5 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN5 BSN5 0 3f
XCSN6 TOPN BSN6 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSIN6N BSN6 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN6P BSN6 DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN6H BSN6 0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN6L BSN6 0 REFN 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWSN6 BSN6 0 3f
* wire estimate, top plates
CWTP TOPP 0 5f
CWTN TOPN 0 5f

* top-plate switches, P2 closed and P1 open
XT2PN TOPP P2 SUMN 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2PP TOPP P2B SUMN AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2NN TOPN P2 SUMP 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2NP TOPN P2B SUMP AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1PN TOPP P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1PP TOPP P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1NN TOPN P1 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1NP TOPN P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrating capacitors, 14 x 50 fF a side
XCIP1 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP2 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP3 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP4 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP5 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP6 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP7 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP8 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP9 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP10 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP11 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP12 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP13 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIP14 OUTP SUMN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN1 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN2 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN3 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN4 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN5 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN6 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN7 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN8 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN9 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN10 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN11 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN12 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN13 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIN14 OUTN SUMP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* DC path across each Ci for the operating point
LCIP OUTP SUMN 1G
LCIN OUTN SUMP 1G

* amplifier, both loops broken at its pins by series voltage and shunt current injection
XOTA INP INN OUTP OUTN VCMFBO VBN VBNC VBP VBPC AVDD 0 ota
VZP INP SUMP dc 0 ac 0
VZN INN SUMN dc 0 ac 0
IZP 0 INP dc 0 ac 0
IZN 0 INN dc 0 ac 0
XCMFB OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB VCMFBC AVDD 0 cmfb
VZC VCMFBO VCMFBC dc 0 ac 0
IZC 0 VCMFBO dc 0 ac 0

* The CMFB capacitors hold their charge in P2, which DC analysis cannot see.
* This path, open at the analysis frequencies, stands for that charge: VCMFB - VBCM = Vocm - VCM.
BCMDC CMDC 0 V = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
LCMDC CMDC VCMFBC 1G

* next stage: the flash itself, comparators in precharge, ladder on the reference pins
XFLASH OUTP OUTN REFP REFN PD 0 F0 F1 F2 F3 F4 F5 F6 FB0 FB1 FB2 FB3 FB4 FB5 FB6 VCMF AVDD 0 flash
* wire estimate, OTA to the flash
CWP OUTP 0 30f
CWN OUTN 0 30f
* second-stage sampling switches, open in P2; Cs2a behind them sits on VCM
XS2PN OUTP 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2PP OUTP DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2NN OUTN 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2NP OUTN DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
set num_threads=1
save v(OUTP) v(OUTN) v(VCM) v(INP) v(INN) v(SUMP) v(SUMN) v(VCMFBC) v(VCMFBO) i(VZP) i(VZN) i(VZC)
op
let ocm_mv = 1000 * abs(0.5 * (v(OUTP) + v(OUTN)) - v(VCM))
echo "ocm_mv = $&ocm_mv"

* differential loop
alter VZP ac = 0.5
alter VZN ac = -0.5
ac dec 40 1k 10G
let tv = -(v(SUMP) - v(SUMN)) / (v(INP) - v(INN))
let aota = (v(OUTP) - v(OUTN)) / (v(INP) - v(INN))
alter VZP ac = 0
alter VZN ac = 0
alter IZP ac = 0.5
alter IZN ac = -0.5
ac dec 40 1k 10G
let isrc = i(VZP) - i(VZN)
let ti = isrc / (1 - isrc)
* Middlebrook's combination of the two injections gives the loop gain with both loadings kept.
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(ac1.aota)
let fc = -1
meas ac fc when tdb = 0 fall = 1
let fu = -1
meas ac fu when adb = 0 fall = 1
if fc > 0
  meas ac phc find tph at = fc
  let dm_pm_deg = 180 + phc
  let dm_fc_mhz = fc / 1e6
  echo "dm_pm_deg = $&dm_pm_deg"
  echo "dm_fc_mhz = $&dm_fc_mhz"
end
if fu > 0
  let ugf_mhz = fu / 1e6
  echo "ugf_mhz = $&ugf_mhz"
end
meas ac dm_t0_db find tdb at = 1e3
alter IZP ac = 0
alter IZN ac = 0

* common-mode loop
alter VZC ac = 1
ac dec 40 1k 10G
let tvc = -v(VCMFBC) / v(VCMFBO)
alter VZC ac = 0
alter IZC ac = 1
ac dec 40 1k 10G
let ic = i(VZC)
let tic = ic / (1 - ic)
let tc = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
let fcc = -1
meas ac fcc when tcdb = 0 fall = 1
if fcc > 0
  meas ac phcc find tcph at = fcc
  let cm_pm_deg = 180 + phcc
  let cm_fc_mhz = fcc / 1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_fc_mhz = $&cm_fc_mhz"
end
meas ac cm_t0_db find tcdb at = 1e3
.endc
.end
