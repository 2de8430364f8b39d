* ota: fully differential folded cascode, NMOS input
.subckt ota INP INN OUTP OUTN VCMFB VBN VBNC VBP VBPC AVDD AVSS

* tail, ten bias units, 106 uA at tt
XTAIL TAIL VBN AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10 ; Vds 0.21 V at ss_cold, Vdsat 0.10 V

* input pair
* lvt for tail headroom at 0.9 V. W*L = 40 um^2 a side: the pair's Vt spread sets OTA1's offset, which
* reaches the DC output unscaled (the first integrator has no offset cancellation); at 10/0.5 the OTA's
* offset spread was 4.3 mV, at 40/1 2.2 mV (operating points of the OTA in unity feedback, 80 seeds).
* The higher W/L more than pays for the gate load in settling.
XINP FOLDN INP TAIL AVSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XINN FOLDP INN TAIL AVSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* top sources, eleven units a side
* Regular PMOS, not lvt: at Vds = 0.2 V the lvt device has about a fifth of the output resistance.
XSRCP FOLDP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 W=17 L=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 mult=11 m=11 ; 0.6 uA/um, Vdsat 0.09 V at ss_cold
XSRCN FOLDN VBP AVDD AVDD sky130_fd_pr__pfet_01v8 W=17 L=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 mult=11 m=11

* PMOS cascodes, six units a side
XPCP OUTP VBPC FOLDP AVDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6 m=6 ; 0.28 V across it at OUTP = 1.2 V, ss_cold
XPCN OUTN VBPC FOLDN AVDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6 m=6

* NMOS cascodes, six units a side
XNCP OUTP VBNC SINKP AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=6 m=6
XNCN OUTN VBNC SINKN AVSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=6 m=6

* sinks, six units a side, set by the common-mode feedback
XSNKP SINKP VCMFB AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6 ; same unit as the VBCM replica
XSNKN SINKN VCMFB AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6

.ends ota
