* integ1: first integrator, stray-insensitive, with the 3-bit DAC on its sampling capacitors
.subckt integ1 VINP VINN REFP REFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ VBN VBNC VBP VBPC VBCM AVDD AVSS

* The positive input side feeds the OTA's inverting input through the non-inverting switching
* of a delaying integrator, so V(OUTP) - V(OUTN) rises by G1*(VIN - VDAC) each clock.

* sampling and DAC units, positive side
XCp0 tpp bp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp0n bp0 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input TG, Ron*Cs about 0.2 ns
XIp0p bp0 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp0 bp0 PH0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; REFP at 1.3 V keeps the PMOS on hard
XLp0 bp0 PL0 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp0 bp0 AVSS 3f ; wire estimate, bottom plate and routing
XCp1 tpp bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp1n bp1 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp1p bp1 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp1 bp1 PH1 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp1 bp1 PL1 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp1 bp1 AVSS 3f
XCp2 tpp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp2n bp2 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp2p bp2 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp2 bp2 PH2 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp2 bp2 PL2 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp2 bp2 AVSS 3f
XCp3 tpp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp3n bp3 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp3p bp3 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp3 bp3 PH3 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp3 bp3 PL3 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp3 bp3 AVSS 3f
XCp4 tpp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp4n bp4 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp4p bp4 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp4 bp4 PH4 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp4 bp4 PL4 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp4 bp4 AVSS 3f
XCp5 tpp bp5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp5n bp5 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp5p bp5 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp5 bp5 PH5 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp5 bp5 PL5 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp5 bp5 AVSS 3f
XCp6 tpp bp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp6n bp6 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp6p bp6 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp6 bp6 PH6 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp6 bp6 PL6 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwp6 bp6 AVSS 3f

* top plate switches, positive side
XTp1n tpp P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 350 fF from VCM in well under 1 ns
XTp1p tpp P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTp2n tpp P2 sum_n AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTp2p tpp P2B sum_n AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwpt tpp AVSS 5f ; wire estimate, shared top plate

* sampling and DAC units, negative side
XCn0 tpn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn0n bn0 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input TG, Ron*Cs about 0.2 ns
XIn0p bn0 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn0 bn0 NH0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; REFP at 1.3 V keeps the PMOS on hard
XLn0 bn0 NL0 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn0 bn0 AVSS 3f ; wire estimate, bottom plate and routing
XCn1 tpn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn1n bn1 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn1p bn1 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn1 bn1 NH1 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn1 bn1 NL1 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn1 bn1 AVSS 3f
XCn2 tpn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn2n bn2 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn2p bn2 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn2 bn2 NH2 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn2 bn2 NL2 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn2 bn2 AVSS 3f
XCn3 tpn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn3n bn3 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn3p bn3 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn3 bn3 NH3 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn3 bn3 NL3 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn3 bn3 AVSS 3f
XCn4 tpn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn4n bn4 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn4p bn4 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn4 bn4 NH4 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn4 bn4 NL4 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn4 bn4 AVSS 3f
XCn5 tpn bn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn5n bn5 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn5p bn5 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn5 bn5 NH5 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn5 bn5 NL5 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn5 bn5 AVSS 3f
XCn6 tpn bn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn6n bn6 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn6p bn6 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn6 bn6 NH6 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn6 bn6 NL6 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwn6 bn6 AVSS 3f

* top plate switches, negative side
XTn1n tpn P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 350 fF from VCM in well under 1 ns
XTn1p tpn P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTn2n tpn P2 sum_p AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTn2p tpn P2B sum_p AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwnt tpn AVSS 5f ; wire estimate, shared top plate

* integrating capacitor, sum_n to OUTP
XFp0 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp1 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp2 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp3 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp4 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp5 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp6 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp7 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp8 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp9 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp10 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp11 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp12 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp13 sum_n OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRpn sum_n RST OUTP AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset, clears Ci1
XRpp sum_n RSTB OUTP AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwps sum_n AVSS 5f ; wire estimate, summing node
Cwpo OUTP AVSS 10f ; wire estimate, output to flash and stage 2

* integrating capacitor, sum_p to OUTN
XFn0 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn1 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn2 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn3 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn4 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn5 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn6 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn7 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn8 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn9 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn10 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn11 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn12 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn13 sum_p OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRnn sum_p RST OUTN AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset, clears Ci1
XRnp sum_p RSTB OUTN AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwns sum_p AVSS 5f ; wire estimate, summing node
Cwno OUTN AVSS 10f ; wire estimate, output to flash and stage 2

* amplifier and common-mode loop
Xota sum_p sum_n OUTP OUTN vcmfb VBN VBNC VBP VBPC AVDD AVSS ota
Xcmfb OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB vcmfb AVDD AVSS cmfb
.ends integ1
