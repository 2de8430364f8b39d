* integ1 with its real neighbours: bias, phases, DAC drivers, the flash and integ2 as loads.
* The DAC codes come from the deck (nodes T0..T6, TB0..TB6, V2, V2B); the flash decides into
* its own nets, so it is only a load here.
* Neighbours are included here, so the deck runs where integ1 is the only listed cell.
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../cells/dacdrv.spice
.include ../cells/lvlshift.spice
.include ../cells/strongarm.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice

Xbias PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD AVSS bias
Xclk CLK RSTI RDY RDYB RD2 DN2 P1 P1B P1D P1DB P2 P2B P2D P2DB CKC RST RSTB DVDD DVSS clkgen
Xdac T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 V2 V2B P2D
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL TD0 TD1 TD2 TD3 TD4 TD5 TD6 V2D DVDD DVSS dacdrv
Xint1 VINP VINN REFP REFN VCM U1P U1N P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ VBN VBNC VBP VBPC VBCM AVDD AVSS integ1
Xflash U1P U1N REFP REFN PD CKC F0 F1 F2 F3 F4 F5 F6 FB0 FB1 FB2 FB3 FB4 FB5 FB6 VCM RDY RDYB AVDD AVSS flash
Xint2 U1P U1N REFP REFN VCM U2P U2N P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL
+ VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD AVSS integ2
Xcmp2 U2P U2N VCM VCM CKC Q2 Q2B DN2 RD2 AVDD AVSS strongarm
