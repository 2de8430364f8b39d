* bias: beta multiplier with start-up and power-down
.subckt bias PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD AVSS

* core, about 10 uA a branch at tt
* M1 sits under a cascode so that its Vds (I*RN) matches the OTA tail and sinks.
XM1C VBN VBNC N1 AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; OTA NMOS cascode unit
XM1 N1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; NMOS unit, also the OTA tail unit
XM2 VBPK VBN NS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 ; K = 4
XRS NS AVSS AVSS sky130_fd_pr__res_high_po_0p69 l=13.4 ; 7 kOhm
XM3 VBN VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; L = 2 for mirror accuracy
XM4 VBPK VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top-source gate, two cascoded units of the OTA top source
XBP1CA VBP VBNC NBPA AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP1A NBPA VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP1CB VBP VBNC NBPB AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP1B NBPB VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 VBP VBPC FR AVDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2 ; OTA PMOS cascode unit
XBP3 FR VBP AVDD AVDD sky130_fd_pr__pfet_01v8 W=17 L=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 mult=2 m=2 ; OTA top-source unit, same Vds

* PMOS cascode gate, top-source Vds = I*RP
XRP AVDD VPR AVSS sky130_fd_pr__res_high_po_0p69 l=32 ; 17 kOhm: 0.14 V at ss_cold, 0.25 V at ff_hot
XPC1 VBPC VBPC VPR AVDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC2 VBPC VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate, sink Vds = I*RN
XNC1 VBNC VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNC2 VBNC VBNC VNR AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRN VNR AVSS AVSS sky130_fd_pr__res_high_po_0p69 l=38 ; 20 kOhm

* CMFB reference, a sink unit under a cascode as in the OTA
XCM1 VBCM VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCM2 VBCM VBNC VCS AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCM3 VCS VBCM AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; OTA sink unit
* The CMFB switches kick VBCM at every phase edge, and 1 pF spreads the recharge over about 10 ns.
XCBCM VBCM AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* OTA2's lines: the structure of OTA1's above, each branch at a third of the core current from a
* mirror of VBPK a third as wide, into replicas of the same units, so that the one ota cell runs on
* them at a third of OTA1's current. Stage 2's errors reach the output shaped by (1 - z^-1)^2 and
* divided by g = 4, and a gain or settling shortfall common to integ2's three branches is a gain of
* the second integrator, which the 1-bit loop absorbs. What bounds the cut is integ2's settling at
* ss_cold, which sets its coefficients as its own deck reads them (k_f within 5 % of 0.35). At a
* third, integ2's largest step fell 1.01 % FS short 40 ns into P2 at ss_cold (settle2) and k_f read
* 0.3417 there (integ2_coef), against 1.39 % FS with OTA2 at OTA1's current on the earlier Cs2a
* switches (commit 3728865); with these lines at a quarter 1.69 % FS and 0.3400, at an eighth
* 4.93 % FS and 0.3303, under the 0.3325 of stage2_feedback (`signoff sim signoff/scarp.toml
* settle2` and `integ2_coef --corner ss_cold`, commit 11453cf and copies of it with XM6, XNC3, XCM4,
* XRP2 and XRN2 scaled). OTA2 draws 91 uA against OTA1's 257 uA at tt (operating point of the
* ota_gain deck, commit 11453cf); these lines add 25 uA to the bias (startup bench, ibias_ua).
* The resistors are three times OTA1's, so that the sinks' and top sources' Vds are those of OTA1.
XM5C VBN2 VBNC2 N5 AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; OTA NMOS cascode unit
XM5 N5 VBN2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; OTA tail unit at a third of the current
XM6 VBN2 VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=6.67 L=2 ad=1.934 as=1.934 pd=13.92 ps=13.92 ; a third of XM4's width, same L

* top-source gate, two cascoded units on VBN2, VBNC2
XBQ1CA VBP2 VBNC2 NBQA AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBQ1A NBQA VBN2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBQ1CB VBP2 VBNC2 NBQB AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBQ1B NBQB VBN2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBQ2 VBP2 VBPC2 FR2 AVDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2 ; OTA PMOS cascode unit
XBQ3 FR2 VBP2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=17 L=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 mult=2 m=2 ; OTA top-source unit

* PMOS cascode gate
XRP2 AVDD VPR2 AVSS sky130_fd_pr__res_high_po_0p69 l=96 ; 51 kOhm, three times XRP
XPC3 VBPC2 VBPC2 VPR2 AVDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC4 VBPC2 VBN2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate
XNC3 VBNC2 VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=6.67 L=2 ad=1.934 as=1.934 pd=13.92 ps=13.92
XNC4 VBNC2 VBNC2 VNR2 AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRN2 VNR2 AVSS AVSS sky130_fd_pr__res_high_po_0p69 l=114 ; 60 kOhm, three times XRN

* CMFB reference of OTA2
XCM4 VBCM2 VBPK AVDD AVDD sky130_fd_pr__pfet_01v8 W=6.67 L=2 ad=1.934 as=1.934 pd=13.92 ps=13.92
XCM5 VBCM2 VBNC2 VCS2 AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCM6 VCS2 VBCM2 AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; OTA sink unit
XCBCM2 VBCM2 AVSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; as XCBCM

* power-down inverter
* PD comes from DVDD, which may sit 0.36 V below AVDD, so both PMOS on PD are high-Vt and long.
* Standard 1/0.15 devices there let the bias draw 5.4 uA in power-down at ff, 105 C.
XPDI1 PDB PD AVDD AVDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI2 PDB PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* every line to its off rail in power-down
XPD1 VBN PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 VBNC PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 VBCM PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 VBPK PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD5 VBP PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD6 VBPC PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD7 VBN2 PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD8 VBNC2 PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD9 VBCM2 PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD10 VBP2 PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD11 VBPC2 PDB AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: SU is high while VBN is low, and pulls VBPK down
* It is armed whenever PD is low, so it also restarts the core after a supply dip. In PD the
* pull-up is cut and SU is held low, so nothing is injected against the PD clamps.
XSU1 SUP PD AVDD AVDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 0.5 keeps the start-up pull-up strong
XSU2 SU AVSS SUP AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, 1.4 uA at tt
XSU3 SU VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; trips 0.1 V or more below the running VBN
XSU4 SU PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU5 VBPK SU AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
