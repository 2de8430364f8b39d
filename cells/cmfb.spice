* cmfb: switched-capacitor common-mode feedback
.subckt cmfb OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB VCMFB AVDD AVSS

* sensing capacitors, 50 fF units
* With the switched pair, 200 fF on VCMFB against about 330 fF of OTA sink gates.
XCSENP OUTP VCMFB sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSENN OUTN VCMFB sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* switched capacitors: VCM - VBCM in P1, across the sensing capacitors in P2
XCSWP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSWN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* P1 switches, minimum lvt transmission gates: they move only millivolts of charge
XS1TPN TOPP P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1TPP TOPP P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1BPN BOTP P1 VBCM AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BPP BOTP P1B VBCM AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1TNN TOPN P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1TNP TOPN P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1BNN BOTN P1 VBCM AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BNP BOTN P1B VBCM AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P2 switches
XS2TPN TOPP P2 OUTP AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2TPP TOPP P2B OUTP AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2BPN BOTP P2 VCMFB AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BPP BOTP P2B VCMFB AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2TNN TOPN P2 OUTN AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2TNP TOPN P2B OUTN AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2BNN BOTN P2 VCMFB AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BNP BOTN P2B VCMFB AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset: VCMFB to VBCM, so the sensing capacitors start at the balance charge
XSRSTN VCMFB RST VBCM AVSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRSTP VCMFB RSTB VBCM AVDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cmfb
