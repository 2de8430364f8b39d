* integ1: first integrator, stray-insensitive, with the 3-bit DAC on its sampling capacitors
.subckt integ1 VINP VINN REFP REFN VCM OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ VBN VBNC VBP VBPC VBCM AVDD AVSS

* The arrays are a cell of their own, so that the loop bench simulates the very same units.
Xarray VINP VINN REFP REFN VCM OUTP OUTN sum_p sum_n P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ AVDD AVSS integ1_array

* amplifier and common-mode loop
Xota sum_p sum_n OUTP OUTN vcmfb VBN VBNC VBP VBPC AVDD AVSS ota
Xcmfb OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB vcmfb AVDD AVSS cmfb
.ends integ1
