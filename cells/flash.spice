* Flash quantiser: seven StrongARM comparators on a 14-segment res_high_po ladder

.subckt flash INP INN REFP REFN PD CLK T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VCM RDY RDYB AVDD AVSS

* ladder cut in power-down
* PD high turns the switch off, and the ladder and VCM then rest at REFN, 0.4 V from their working
* level. 100 ohm at ss_cold keeps 99.9 % of VREF on the ladder; L=0.25 leaks 0.3 nA at ff_hot.
XSW LT PD REFP AVDD sky130_fd_pr__pfet_01v8 W=200 L=0.25 ad=58 as=58 pd=400.6 ps=400.6

* ladder, 14 x 5.71 kohm
* 80 kohm in all keeps the pin drop on REFP, REFN near 0.1 %; 1.41 um wide for 0.4 % segment matching
XR1 REFN L1 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR2 L1 L2 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR3 L2 L3 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR4 L3 L4 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR5 L4 L5 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR6 L5 L6 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR7 L6 L7 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR8 L7 L8 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR9 L8 L9 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR10 L9 L10 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR11 L10 L11 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR12 L11 L12 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR13 L12 L13 AVSS sky130_fd_pr__res_high_po_1p41 l=23.6
XR14 L13 LT AVSS sky130_fd_pr__res_high_po_1p41 l=23.6

* tap decoupling
* 500 fF on each tap in use. A decision's kick moves a tap by about 10 mV, and it is back within
* 2 mV at the next decision; the pattern is the same every clock, whatever the code.
XCT4 L4 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT5 L5 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT6 L6 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT8 L8 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT9 L9 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT10 L10 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* 2 pF on the midpoint, whose ripple would otherwise reach the common-mode output
XCT7a L7 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT7b L7 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT7c L7 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCT7d L7 AVSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* common-mode output, filtered from the midpoint
* 40 kohm from the midpoint and 3 pF: 120 ns against the midpoint's ripple from the comparators, and
* 180 ns from the 20 kohm midpoint after release. It also keeps the integrators' switching off the taps.
XRCM L7 VCM AVSS sky130_fd_pr__res_high_po_0p35 l=39.2
XCM1 VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCM2 VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCM3 VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* gate isolation, the same on all four inputs of every comparator
* 7 kohm and 100 fF: what is left of the kick stays on these nodes during a decision, equal on signal
* and reference gates, and reaches the OTA output and the taps only slowly. Without the 100 fF the
* dummies' early charge wins and the outer trip points move by 9 to 14 mV. A larger resistor gives
* less offset but puts a slow doublet into the first integrator's settling: at tt the outer trip
* point was off by 1.0, 3.7 and 5.9 mV at 20, 10 and 7 kohm with the kick dummies at 0.53 um, and the
* settling error at ss_cold was 0.11 % FS at 10 kohm against 0.07 % at 7 kohm (offset and settle benches,
* before the dummies were shortened and OTA1's input pair enlarged).
* comparator 0: threshold -342.9 mV
XRSP0 INP GSP0 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN0 INN GSN0 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP0 L4 GRP0 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN0 L10 GRN0 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP0 GSP0 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN0 GSN0 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP0 GRP0 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN0 GRN0 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ0 GSP0 GSN0 GRP0 GRN0 CLK T0 TB0 DN0 RD0 AVDD AVSS strongarm
* comparator 1: threshold -228.6 mV
XRSP1 INP GSP1 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN1 INN GSN1 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP1 L5 GRP1 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN1 L9 GRN1 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP1 GSP1 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN1 GSN1 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP1 GRP1 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN1 GRN1 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ1 GSP1 GSN1 GRP1 GRN1 CLK T1 TB1 DN1 RD1 AVDD AVSS strongarm
* comparator 2: threshold -114.3 mV
XRSP2 INP GSP2 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN2 INN GSN2 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP2 L6 GRP2 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN2 L8 GRN2 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP2 GSP2 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN2 GSN2 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP2 GRP2 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN2 GRN2 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ2 GSP2 GSN2 GRP2 GRN2 CLK T2 TB2 DN2 RD2 AVDD AVSS strongarm
* comparator 3: threshold +0.0 mV
XRSP3 INP GSP3 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN3 INN GSN3 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP3 L7 GRP3 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN3 L7 GRN3 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP3 GSP3 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN3 GSN3 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP3 GRP3 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN3 GRN3 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ3 GSP3 GSN3 GRP3 GRN3 CLK T3 TB3 DN3 RD3 AVDD AVSS strongarm
* comparator 4: threshold +114.3 mV
XRSP4 INP GSP4 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN4 INN GSN4 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP4 L8 GRP4 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN4 L6 GRN4 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP4 GSP4 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN4 GSN4 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP4 GRP4 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN4 GRN4 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ4 GSP4 GSN4 GRP4 GRN4 CLK T4 TB4 DN4 RD4 AVDD AVSS strongarm
* comparator 5: threshold +228.6 mV
XRSP5 INP GSP5 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN5 INN GSN5 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP5 L9 GRP5 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN5 L5 GRN5 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP5 GSP5 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN5 GSN5 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP5 GRP5 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN5 GRN5 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ5 GSP5 GSN5 GRP5 GRN5 CLK T5 TB5 DN5 RD5 AVDD AVSS strongarm
* comparator 6: threshold +342.9 mV
XRSP6 INP GSP6 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRSN6 INN GSN6 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRP6 L10 GRP6 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XRRN6 L4 GRN6 AVSS sky130_fd_pr__res_high_po_0p35 l=6.69
XCSP6 GSP6 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSN6 GSN6 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRP6 GRP6 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCRN6 GRN6 AVSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XQ6 GSP6 GSN6 GRP6 GRN6 CLK T6 TB6 DN6 RD6 AVDD AVSS strongarm

* every comparator decided: RDY = AND(RD0..RD6), for the phase generator
XA0 RA RD0 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA1 RA RD1 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2 RA RD2 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3 RA RD3 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA4 RA RD0 RA1 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA5 RA1 RD1 RA2 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA6 RA2 RD2 RA3 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA7 RA3 RD3 AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0 RB RD4 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1 RB RD5 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2 RB RD6 AVDD AVDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3 RB RD4 RB1 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 RB1 RD5 RB2 AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5 RB2 RD6 AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RA and RB are high in power-down, so the NOR's series PMOS are off there and get L=0.25
XC0 RC RA AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC1 RDY RB RC AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC2 RDY RA AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC3 RDY RB AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC4 RDYB RDY AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5 RDYB RDY AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends flash
