* integ2_array: sampling, DAC and integrating capacitors of the second integrator, with their switches
.subckt integ2_array INP INN REFP REFN VCM OUTP OUTN SUMP SUMN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ FPH FPL FNH FNL AVDD AVSS

* Cs2a*G1 = Cd2 cancels the first-stage state, so the stage integrates g*(w1 - v1) - v2 with
* g = Cd2/Cf2 = 4 and G2 = Cf2/Ci2 = 0.35. Units are 20 fF (w = l = 3.01 um).

* Cs2a, 14 units, positive side
XAp0 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp1 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp2 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp3 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp4 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp5 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp6 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp7 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp8 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp9 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp10 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp11 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp12 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAp13 tpp ap sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
* Cs2a's switches, sampling u1 in P1 (XSp) and to VCM in P2 (XZp): 5.4 kohm at mid-rail at ss_cold
* (operating point of the gate alone, 1 mV across it at 0.9 V), 1.5 ns into 280 fF against the
* budget of 2 ns; 0.86 kohm at tt. At 1.0/0.15 and 1.5/0.35 they read 16.8 kohm (4.7 ns), Cs2a's
* bottom plates reached VCM in P2 with about 9 ns, and integ2's largest step read 1.39 % FS short
* 40 ns into P2 at ss_cold (settle2 bench on the circuit of commit 3728865, OTA2 at OTA1's current).
XSpn ap P1D INP AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; samples u1, 280 fF
XSpp ap P1DB INP AVDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
XZpn ap P2D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XZpp ap P2DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
Cwpa ap AVSS 8f ; wire estimate, bottom plates

* Cd2, first-stage DAC, positive side
XDp0 tpp dp0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp0n dp0 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp0p dp0 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp0 dp0 PH0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp0 dp0 PL0 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp0 dp0 AVSS 1.5f ; wire estimate
XDp1 tpp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp1n dp1 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp1p dp1 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp1 dp1 PH1 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp1 dp1 PL1 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp1 dp1 AVSS 1.5f
XDp2 tpp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp2n dp2 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp2p dp2 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp2 dp2 PH2 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp2 dp2 PL2 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp2 dp2 AVSS 1.5f
XDp3 tpp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp3n dp3 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp3p dp3 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp3 dp3 PH3 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp3 dp3 PL3 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp3 dp3 AVSS 1.5f
XDp4 tpp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp4n dp4 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp4p dp4 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp4 dp4 PH4 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp4 dp4 PL4 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp4 dp4 AVSS 1.5f
XDp5 tpp dp5 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp5n dp5 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp5p dp5 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp5 dp5 PH5 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp5 dp5 PL5 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp5 dp5 AVSS 1.5f
XDp6 tpp dp6 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVp6n dp6 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVp6p dp6 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp6 dp6 PH6 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp6 dp6 PL6 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwp6 dp6 AVSS 1.5f

* Cf2, second-stage DAC, positive side
XEp tpp ep sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03 ; 35 fF, Cd2/4
* Cf2's bottom plate to VCM in P1: at 0.6 um wide 44.0 kohm at mid-rail at ss_cold (operating point
* of the gate alone, 1 mV across it at 0.9 V), 1.6 ns into 37 fF against the budget of 2 ns; 67.4
* kohm, 2.5 ns, at 0.42 um
XWpn ep P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XWpp ep P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XHpf ep FPH REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLpf ep FPL REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwpe ep AVSS 2f ; wire estimate

* top plate switches, positive side
XTp1n tpp P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 455 fF of top plates
XTp1p tpp P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTp2n tpp P2 SUMN AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTp2p tpp P2B SUMN AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwpt tpp AVSS 6f ; wire estimate, shared top plate

* Cs2a, 14 units, negative side
XAn0 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn1 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn2 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn3 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn4 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn5 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn6 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn7 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn8 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn9 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn10 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn11 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn12 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XAn13 tpn an sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XSnn an P1D INN AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; samples u1, 280 fF
XSnp an P1DB INN AVDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
XZnn an P2D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XZnp an P2DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
Cwna an AVSS 8f ; wire estimate, bottom plates

* Cd2, first-stage DAC, negative side
XDn0 tpn dn0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn0n dn0 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn0p dn0 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn0 dn0 NH0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn0 dn0 NL0 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn0 dn0 AVSS 1.5f ; wire estimate
XDn1 tpn dn1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn1n dn1 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn1p dn1 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn1 dn1 NH1 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn1 dn1 NL1 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn1 dn1 AVSS 1.5f
XDn2 tpn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn2n dn2 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn2p dn2 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn2 dn2 NH2 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn2 dn2 NL2 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn2 dn2 AVSS 1.5f
XDn3 tpn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn3n dn3 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn3p dn3 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn3 dn3 NH3 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn3 dn3 NL3 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn3 dn3 AVSS 1.5f
XDn4 tpn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn4n dn4 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn4p dn4 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn4 dn4 NH4 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn4 dn4 NL4 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn4 dn4 AVSS 1.5f
XDn5 tpn dn5 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn5n dn5 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn5p dn5 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn5 dn5 NH5 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn5 dn5 NL5 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn5 dn5 AVSS 1.5f
XDn6 tpn dn6 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XVn6n dn6 P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVn6p dn6 P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHn6 dn6 NH6 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLn6 dn6 NL6 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwn6 dn6 AVSS 1.5f

* Cf2, second-stage DAC, negative side
XEn tpn en sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03 ; 35 fF, Cd2/4
XWnn en P1D VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XWnp en P1DB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XHnf en FNH REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLnf en FNL REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwne en AVSS 2f ; wire estimate

* top plate switches, negative side
XTn1n tpn P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 455 fF of top plates
XTn1p tpn P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTn2n tpn P2 SUMP AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTn2p tpn P2B SUMP AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwnt tpn AVSS 6f ; wire estimate, shared top plate

* integrating capacitor, SUMN to OUTP
XFp0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFp1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFp2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFp3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFp4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XRpn SUMN RST OUTP AVSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, clears Ci2
XRpp SUMN RSTB OUTP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwps SUMN AVSS 4f ; wire estimate, summing node
Cwpo OUTP AVSS 10f ; wire estimate, output to the comparator

* integrating capacitor, SUMP to OUTN
XFn0 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFn1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFn2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFn3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XFn4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XRnn SUMP RST OUTN AVSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, clears Ci2
XRnp SUMP RSTB OUTN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwns SUMP AVSS 4f ; wire estimate, summing node
Cwno OUTN AVSS 10f ; wire estimate, output to the comparator
.ends integ2_array

* integ2: second integrator, samples the first integrator output and subtracts both DACs
.subckt integ2 INP INN REFP REFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ FPH FPL FNH FNL VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD AVSS

* the arrays on their own, so that the loop bench simulates the very same units
Xarray INP INN REFP REFN VCM OUTP OUTN sum_p sum_n P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ FPH FPL FNH FNL AVDD AVSS integ2_array

* amplifier and common-mode loop on OTA2's own bias lines: the ota cell of integ1 at a third of
* its current (bias cell). Its sizes need not differ: at the lower current density the same devices
* run nearer weak inversion, with more gm per current and more gain, and one drawn OTA serves both.
Xota sum_p sum_n OUTP OUTN vcmfb VBN2 VBNC2 VBP2 VBPC2 AVDD AVSS ota
Xcmfb OUTP OUTN VCM VBCM2 P1 P1B P2 P2B RST RSTB vcmfb AVDD AVSS cmfb
.ends integ2
