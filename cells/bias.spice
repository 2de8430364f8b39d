* bias: beta multiplier with start-up and power-down
.subckt bias PD VBN VBNC VBP VBPC VBCM AVDD AVSS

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

* start-up: SU is high while VBN is low, and pulls VBPK down
* It is armed whenever PD is low, so it also restarts the core after a supply dip. In PD the
* pull-up is cut and SU is held low, so nothing is injected against the PD clamps.
XSU1 SUP PD AVDD AVDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 0.5 keeps the start-up pull-up strong
XSU2 SU AVSS SUP AVDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, 1.4 uA at tt
XSU3 SU VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; trips 0.1 V or more below the running VBN
XSU4 SU PD AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU5 VBPK SU AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
