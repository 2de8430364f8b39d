* integ1_array: sampling, DAC and integrating capacitors of the first integrator, with their switches
.subckt integ1_array VINP VINN REFP REFN VCM OUTP OUTN SUMP SUMN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ AVDD AVSS

* The positive input side feeds the OTA's inverting input through the non-inverting switching
* of a delaying integrator, so V(OUTP) - V(OUTN) rises by G1*(VIN - VDAC) each clock.

* sampling and DAC units, positive side
XCp0 tpp bp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp0n bp0 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input TG, Ron*Cs about 0.2 ns
XIp0p bp0 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp0 bp0 PH0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; REFP at 1.3 V keeps the PMOS on hard
XLp0 bp0 PL0 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCp1 tpp bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp1n bp1 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp1p bp1 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp1 bp1 PH1 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp1 bp1 PL1 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCp2 tpp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp2n bp2 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp2p bp2 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp2 bp2 PH2 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp2 bp2 PL2 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCp3 tpp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp3n bp3 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp3p bp3 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp3 bp3 PH3 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp3 bp3 PL3 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCp4 tpp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp4n bp4 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp4p bp4 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp4 bp4 PH4 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp4 bp4 PL4 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCp5 tpp bp5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp5n bp5 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp5p bp5 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp5 bp5 PH5 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp5 bp5 PL5 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCp6 tpp bp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIp6n bp6 P1D VINP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIp6p bp6 P1DB VINP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp6 bp6 PH6 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp6 bp6 PL6 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top plate switches, positive side
XTp1n tpp P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 350 fF from VCM in well under 1 ns
XTp1p tpp P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTp2n tpp P2 SUMN AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTp2p tpp P2B SUMN AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sampling and DAC units, negative side
XCn0 tpn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn0n bn0 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input TG, Ron*Cs about 0.2 ns
XIn0p bn0 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn0 bn0 NH0 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; REFP at 1.3 V keeps the PMOS on hard
XLn0 bn0 NL0 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCn1 tpn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn1n bn1 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn1p bn1 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn1 bn1 NH1 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn1 bn1 NL1 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCn2 tpn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn2n bn2 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn2p bn2 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn2 bn2 NH2 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn2 bn2 NL2 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCn3 tpn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn3n bn3 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn3p bn3 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn3 bn3 NH3 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn3 bn3 NL3 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCn4 tpn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn4n bn4 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn4p bn4 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn4 bn4 NH4 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn4 bn4 NL4 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCn5 tpn bn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn5n bn5 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn5p bn5 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn5 bn5 NH5 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn5 bn5 NL5 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCn6 tpn bn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XIn6n bn6 P1D VINN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIn6p bn6 P1DB VINN AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn6 bn6 NH6 REFP AVDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn6 bn6 NL6 REFN AVSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top plate switches, negative side
XTn1n tpn P1 VCM AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 350 fF from VCM in well under 1 ns
XTn1p tpn P1B VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTn2n tpn P2 SUMP AVSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTn2p tpn P2B SUMP AVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrating capacitor, SUMN to OUTP
XFp0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp5 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp6 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp7 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp8 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp9 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp10 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp11 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp12 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFp13 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRpn SUMN RST OUTP AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset, clears Ci1
XRpp SUMN RSTB OUTP AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitor, SUMP to OUTN
XFn0 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn5 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn6 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn7 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn8 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn9 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn10 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn11 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn12 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XFn13 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRnn SUMP RST OUTN AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset, clears Ci1
XRnp SUMP RSTB OUTN AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends integ1_array
