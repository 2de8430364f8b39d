v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scarp-cascade top level} -600 -700 0 0 0.6 0.6 {}
T {Grounds: AVSS and DVSS are separate pins and separate metal, joined only through the p-substrate
that holds every NMOS body and every sc_hd tap (no deep n-well). AVDD blocks (bias, integ1, integ2,
flash, the stage-2 comparator) source their NMOS on AVSS; DVDD blocks (clkgen, dacdrv with the
level shifters, the logic) on DVSS. Signals cross from AVDD to DVDD only into NMOS gates under
DVDD latches (dacdrv, clkgen); DVDD signals reach AVDD blocks as switch gates and at high-Vt
inputs (PD into the bias, CK_CMP into each comparator's clock buffer).} -600 -640 0 0 0.25 0.25 {}
C {bias.sym} 0 900 0 0 {name=xbias}
C {lab_pin.sym} -100 870 0 0 {name=l1 lab=PD}
C {lab_pin.sym} -100 890 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} -100 910 0 0 {name=l3 lab=VBNC}
C {lab_pin.sym} -100 930 0 0 {name=l4 lab=VBP}
C {lab_pin.sym} 100 870 0 1 {name=l5 lab=VBPC}
C {lab_pin.sym} 100 890 0 1 {name=l6 lab=VBCM}
C {lab_pin.sym} 100 910 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 100 930 0 1 {name=l8 lab=AVSS}
C {lab_pin.sym} -100 950 0 0 {name=l236 lab=VBN2}
C {lab_pin.sym} -100 970 0 0 {name=l237 lab=VBNC2}
C {lab_pin.sym} -100 990 0 0 {name=l238 lab=VBP2}
C {lab_pin.sym} 100 950 0 1 {name=l239 lab=VBPC2}
C {lab_pin.sym} 100 970 0 1 {name=l240 lab=VBCM2}
C {integ1.sym} 600 0 0 0 {name=xint1}
C {lab_pin.sym} 500 -250 0 0 {name=l9 lab=VINP}
C {lab_pin.sym} 500 -230 0 0 {name=l10 lab=VINN}
C {lab_pin.sym} 500 -210 0 0 {name=l11 lab=REFP}
C {lab_pin.sym} 500 -190 0 0 {name=l12 lab=REFN}
C {lab_pin.sym} 500 -170 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 500 -150 0 0 {name=l14 lab=U1P}
C {lab_pin.sym} 500 -130 0 0 {name=l15 lab=U1N}
C {lab_pin.sym} 500 -110 0 0 {name=l16 lab=P1}
C {lab_pin.sym} 500 -90 0 0 {name=l17 lab=P1B}
C {lab_pin.sym} 500 -70 0 0 {name=l18 lab=P1D}
C {lab_pin.sym} 500 -50 0 0 {name=l19 lab=P1DB}
C {lab_pin.sym} 500 -30 0 0 {name=l20 lab=P2}
C {lab_pin.sym} 500 -10 0 0 {name=l21 lab=P2B}
C {lab_pin.sym} 500 10 0 0 {name=l22 lab=P2D}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=P2DB}
C {lab_pin.sym} 500 50 0 0 {name=l24 lab=RST}
C {lab_pin.sym} 500 70 0 0 {name=l25 lab=RSTB}
C {lab_pin.sym} 500 90 0 0 {name=l26 lab=PH0}
C {lab_pin.sym} 500 110 0 0 {name=l27 lab=PH1}
C {lab_pin.sym} 500 130 0 0 {name=l28 lab=PH2}
C {lab_pin.sym} 500 150 0 0 {name=l29 lab=PH3}
C {lab_pin.sym} 500 170 0 0 {name=l30 lab=PH4}
C {lab_pin.sym} 500 190 0 0 {name=l31 lab=PH5}
C {lab_pin.sym} 500 210 0 0 {name=l32 lab=PH6}
C {lab_pin.sym} 500 230 0 0 {name=l33 lab=PL0}
C {lab_pin.sym} 500 250 0 0 {name=l34 lab=PL1}
C {lab_pin.sym} 700 -250 0 1 {name=l35 lab=PL2}
C {lab_pin.sym} 700 -230 0 1 {name=l36 lab=PL3}
C {lab_pin.sym} 700 -210 0 1 {name=l37 lab=PL4}
C {lab_pin.sym} 700 -190 0 1 {name=l38 lab=PL5}
C {lab_pin.sym} 700 -170 0 1 {name=l39 lab=PL6}
C {lab_pin.sym} 700 -150 0 1 {name=l40 lab=NH0}
C {lab_pin.sym} 700 -130 0 1 {name=l41 lab=NH1}
C {lab_pin.sym} 700 -110 0 1 {name=l42 lab=NH2}
C {lab_pin.sym} 700 -90 0 1 {name=l43 lab=NH3}
C {lab_pin.sym} 700 -70 0 1 {name=l44 lab=NH4}
C {lab_pin.sym} 700 -50 0 1 {name=l45 lab=NH5}
C {lab_pin.sym} 700 -30 0 1 {name=l46 lab=NH6}
C {lab_pin.sym} 700 -10 0 1 {name=l47 lab=NL0}
C {lab_pin.sym} 700 10 0 1 {name=l48 lab=NL1}
C {lab_pin.sym} 700 30 0 1 {name=l49 lab=NL2}
C {lab_pin.sym} 700 50 0 1 {name=l50 lab=NL3}
C {lab_pin.sym} 700 70 0 1 {name=l51 lab=NL4}
C {lab_pin.sym} 700 90 0 1 {name=l52 lab=NL5}
C {lab_pin.sym} 700 110 0 1 {name=l53 lab=NL6}
C {lab_pin.sym} 700 130 0 1 {name=l54 lab=VBN}
C {lab_pin.sym} 700 150 0 1 {name=l55 lab=VBNC}
C {lab_pin.sym} 700 170 0 1 {name=l56 lab=VBP}
C {lab_pin.sym} 700 190 0 1 {name=l57 lab=VBPC}
C {lab_pin.sym} 700 210 0 1 {name=l58 lab=VBCM}
C {lab_pin.sym} 700 230 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 700 250 0 1 {name=l60 lab=AVSS}
C {flash.sym} 1200 0 0 0 {name=xflash}
C {lab_pin.sym} 1100 -120 0 0 {name=l_xflash_inp lab=U1P}
C {lab_pin.sym} 1100 -100 0 0 {name=l_xflash_inn lab=U1N}
C {lab_pin.sym} 1100 -80 0 0 {name=l_xflash_refp lab=REFP}
C {lab_pin.sym} 1100 -60 0 0 {name=l_xflash_refn lab=REFN}
C {lab_pin.sym} 1100 -40 0 0 {name=l_xflash_pd lab=PD}
C {lab_pin.sym} 1100 -20 0 0 {name=l_xflash_clk lab=CKC}
C {lab_pin.sym} 1100 0 0 0 {name=l_xflash_t0 lab=T0A}
C {lab_pin.sym} 1100 20 0 0 {name=l_xflash_t1 lab=T1A}
C {lab_pin.sym} 1100 40 0 0 {name=l_xflash_t2 lab=T2A}
C {lab_pin.sym} 1100 60 0 0 {name=l_xflash_t3 lab=T3A}
C {lab_pin.sym} 1100 80 0 0 {name=l_xflash_t4 lab=T4A}
C {lab_pin.sym} 1100 100 0 0 {name=l_xflash_t5 lab=T5A}
C {lab_pin.sym} 1100 120 0 0 {name=l_xflash_t6 lab=T6A}
C {lab_pin.sym} 1300 -110 0 1 {name=l_xflash_tb0 lab=TB0A}
C {lab_pin.sym} 1300 -90 0 1 {name=l_xflash_tb1 lab=TB1A}
C {lab_pin.sym} 1300 -70 0 1 {name=l_xflash_tb2 lab=TB2A}
C {lab_pin.sym} 1300 -50 0 1 {name=l_xflash_tb3 lab=TB3A}
C {lab_pin.sym} 1300 -30 0 1 {name=l_xflash_tb4 lab=TB4A}
C {lab_pin.sym} 1300 -10 0 1 {name=l_xflash_tb5 lab=TB5A}
C {lab_pin.sym} 1300 10 0 1 {name=l_xflash_tb6 lab=TB6A}
C {lab_pin.sym} 1300 30 0 1 {name=l_xflash_vcm lab=VCM}
C {lab_pin.sym} 1300 50 0 1 {name=l_xflash_rdy lab=FRDY}
C {lab_pin.sym} 1300 70 0 1 {name=l_xflash_rdyb lab=FRDYB}
C {lab_pin.sym} 1300 90 0 1 {name=l_xflash_avdd lab=AVDD}
C {lab_pin.sym} 1300 110 0 1 {name=l_xflash_avss lab=AVSS}
C {integ2.sym} 1800 0 0 0 {name=xint2}
C {lab_pin.sym} 1700 -270 0 0 {name=l84 lab=U1P}
C {lab_pin.sym} 1700 -250 0 0 {name=l85 lab=U1N}
C {lab_pin.sym} 1700 -230 0 0 {name=l86 lab=REFP}
C {lab_pin.sym} 1700 -210 0 0 {name=l87 lab=REFN}
C {lab_pin.sym} 1700 -190 0 0 {name=l88 lab=VCM}
C {lab_pin.sym} 1700 -170 0 0 {name=l89 lab=U2P}
C {lab_pin.sym} 1700 -150 0 0 {name=l90 lab=U2N}
C {lab_pin.sym} 1700 -130 0 0 {name=l91 lab=P1}
C {lab_pin.sym} 1700 -110 0 0 {name=l92 lab=P1B}
C {lab_pin.sym} 1700 -90 0 0 {name=l93 lab=P1D}
C {lab_pin.sym} 1700 -70 0 0 {name=l94 lab=P1DB}
C {lab_pin.sym} 1700 -50 0 0 {name=l95 lab=P2}
C {lab_pin.sym} 1700 -30 0 0 {name=l96 lab=P2B}
C {lab_pin.sym} 1700 -10 0 0 {name=l97 lab=P2D}
C {lab_pin.sym} 1700 10 0 0 {name=l98 lab=P2DB}
C {lab_pin.sym} 1700 30 0 0 {name=l99 lab=RST}
C {lab_pin.sym} 1700 50 0 0 {name=l100 lab=RSTB}
C {lab_pin.sym} 1700 70 0 0 {name=l101 lab=PH0}
C {lab_pin.sym} 1700 90 0 0 {name=l102 lab=PH1}
C {lab_pin.sym} 1700 110 0 0 {name=l103 lab=PH2}
C {lab_pin.sym} 1700 130 0 0 {name=l104 lab=PH3}
C {lab_pin.sym} 1700 150 0 0 {name=l105 lab=PH4}
C {lab_pin.sym} 1700 170 0 0 {name=l106 lab=PH5}
C {lab_pin.sym} 1700 190 0 0 {name=l107 lab=PH6}
C {lab_pin.sym} 1700 210 0 0 {name=l108 lab=PL0}
C {lab_pin.sym} 1700 230 0 0 {name=l109 lab=PL1}
C {lab_pin.sym} 1700 250 0 0 {name=l110 lab=PL2}
C {lab_pin.sym} 1700 270 0 0 {name=l111 lab=PL3}
C {lab_pin.sym} 1900 -270 0 1 {name=l112 lab=PL4}
C {lab_pin.sym} 1900 -250 0 1 {name=l113 lab=PL5}
C {lab_pin.sym} 1900 -230 0 1 {name=l114 lab=PL6}
C {lab_pin.sym} 1900 -210 0 1 {name=l115 lab=NH0}
C {lab_pin.sym} 1900 -190 0 1 {name=l116 lab=NH1}
C {lab_pin.sym} 1900 -170 0 1 {name=l117 lab=NH2}
C {lab_pin.sym} 1900 -150 0 1 {name=l118 lab=NH3}
C {lab_pin.sym} 1900 -130 0 1 {name=l119 lab=NH4}
C {lab_pin.sym} 1900 -110 0 1 {name=l120 lab=NH5}
C {lab_pin.sym} 1900 -90 0 1 {name=l121 lab=NH6}
C {lab_pin.sym} 1900 -70 0 1 {name=l122 lab=NL0}
C {lab_pin.sym} 1900 -50 0 1 {name=l123 lab=NL1}
C {lab_pin.sym} 1900 -30 0 1 {name=l124 lab=NL2}
C {lab_pin.sym} 1900 -10 0 1 {name=l125 lab=NL3}
C {lab_pin.sym} 1900 10 0 1 {name=l126 lab=NL4}
C {lab_pin.sym} 1900 30 0 1 {name=l127 lab=NL5}
C {lab_pin.sym} 1900 50 0 1 {name=l128 lab=NL6}
C {lab_pin.sym} 1900 70 0 1 {name=l129 lab=FPH}
C {lab_pin.sym} 1900 90 0 1 {name=l130 lab=FPL}
C {lab_pin.sym} 1900 110 0 1 {name=l131 lab=FNH}
C {lab_pin.sym} 1900 130 0 1 {name=l132 lab=FNL}
C {lab_pin.sym} 1900 150 0 1 {name=l133 lab=VBN2}
C {lab_pin.sym} 1900 170 0 1 {name=l134 lab=VBNC2}
C {lab_pin.sym} 1900 190 0 1 {name=l135 lab=VBP2}
C {lab_pin.sym} 1900 210 0 1 {name=l136 lab=VBPC2}
C {lab_pin.sym} 1900 230 0 1 {name=l137 lab=VBCM2}
C {lab_pin.sym} 1900 250 0 1 {name=l138 lab=AVDD}
C {lab_pin.sym} 1900 270 0 1 {name=l139 lab=AVSS}
C {strongarm.sym} 2400 0 0 0 {name=xcmp2}
C {lab_pin.sym} 2300 -50 0 0 {name=l_xcmp2_inp lab=U2P}
C {lab_pin.sym} 2300 -30 0 0 {name=l_xcmp2_inn lab=U2N}
C {lab_pin.sym} 2300 -10 0 0 {name=l_xcmp2_rp lab=VCM}
C {lab_pin.sym} 2300 10 0 0 {name=l_xcmp2_rn lab=VCM}
C {lab_pin.sym} 2300 30 0 0 {name=l_xcmp2_clk lab=CKC}
C {lab_pin.sym} 2300 50 0 0 {name=l_xcmp2_q lab=V2A}
C {lab_pin.sym} 2500 -40 0 1 {name=l_xcmp2_qb lab=V2BA}
C {lab_pin.sym} 2500 -20 0 1 {name=l_xcmp2_dn lab=DN2}
C {lab_pin.sym} 2500 0 0 1 {name=l_xcmp2_rd lab=RD2}
C {lab_pin.sym} 2500 20 0 1 {name=l_xcmp2_avdd lab=AVDD}
C {lab_pin.sym} 2500 40 0 1 {name=l_xcmp2_avss lab=AVSS}
C {clkgen.sym} 600 900 0 0 {name=xclk}
C {lab_pin.sym} 500 810 0 0 {name=l_xclk_clk lab=CLK}
C {lab_pin.sym} 500 830 0 0 {name=l_xclk_rsti lab=RSTI}
C {lab_pin.sym} 500 850 0 0 {name=l_xclk_rdy lab=FRDY}
C {lab_pin.sym} 500 870 0 0 {name=l_xclk_rdyb lab=FRDYB}
C {lab_pin.sym} 500 890 0 0 {name=l_xclk_rd2 lab=RD2}
C {lab_pin.sym} 500 910 0 0 {name=l_xclk_dn2 lab=DN2}
C {lab_pin.sym} 500 930 0 0 {name=l_xclk_p1 lab=P1}
C {lab_pin.sym} 500 950 0 0 {name=l_xclk_p1b lab=P1B}
C {lab_pin.sym} 500 970 0 0 {name=l_xclk_p1d lab=P1D}
C {lab_pin.sym} 500 990 0 0 {name=l_xclk_p1db lab=P1DB}
C {lab_pin.sym} 700 820 0 1 {name=l_xclk_p2 lab=P2}
C {lab_pin.sym} 700 840 0 1 {name=l_xclk_p2b lab=P2B}
C {lab_pin.sym} 700 860 0 1 {name=l_xclk_p2d lab=P2D}
C {lab_pin.sym} 700 880 0 1 {name=l_xclk_p2db lab=P2DB}
C {lab_pin.sym} 700 900 0 1 {name=l_xclk_ckc lab=CKC}
C {lab_pin.sym} 700 920 0 1 {name=l_xclk_rst lab=RST}
C {lab_pin.sym} 700 940 0 1 {name=l_xclk_rstb lab=RSTB}
C {lab_pin.sym} 700 960 0 1 {name=l_xclk_dvdd lab=DVDD}
C {lab_pin.sym} 700 980 0 1 {name=l_xclk_dvss lab=DVSS}
C {dacdrv.sym} 1200 900 0 0 {name=xdac}
C {lab_pin.sym} 1100 610 0 0 {name=l_xdac_t0 lab=T0A}
C {lab_pin.sym} 1100 630 0 0 {name=l_xdac_t1 lab=T1A}
C {lab_pin.sym} 1100 650 0 0 {name=l_xdac_t2 lab=T2A}
C {lab_pin.sym} 1100 670 0 0 {name=l_xdac_t3 lab=T3A}
C {lab_pin.sym} 1100 690 0 0 {name=l_xdac_t4 lab=T4A}
C {lab_pin.sym} 1100 710 0 0 {name=l_xdac_t5 lab=T5A}
C {lab_pin.sym} 1100 730 0 0 {name=l_xdac_t6 lab=T6A}
C {lab_pin.sym} 1100 750 0 0 {name=l_xdac_tb0 lab=TB0A}
C {lab_pin.sym} 1100 770 0 0 {name=l_xdac_tb1 lab=TB1A}
C {lab_pin.sym} 1100 790 0 0 {name=l_xdac_tb2 lab=TB2A}
C {lab_pin.sym} 1100 810 0 0 {name=l_xdac_tb3 lab=TB3A}
C {lab_pin.sym} 1100 830 0 0 {name=l_xdac_tb4 lab=TB4A}
C {lab_pin.sym} 1100 850 0 0 {name=l_xdac_tb5 lab=TB5A}
C {lab_pin.sym} 1100 870 0 0 {name=l_xdac_tb6 lab=TB6A}
C {lab_pin.sym} 1100 890 0 0 {name=l_xdac_v2 lab=V2A}
C {lab_pin.sym} 1100 910 0 0 {name=l_xdac_v2b lab=V2BA}
C {lab_pin.sym} 1100 930 0 0 {name=l_xdac_p2d lab=P2D}
C {lab_pin.sym} 1100 950 0 0 {name=l_xdac_ph0 lab=PH0}
C {lab_pin.sym} 1100 970 0 0 {name=l_xdac_ph1 lab=PH1}
C {lab_pin.sym} 1100 990 0 0 {name=l_xdac_ph2 lab=PH2}
C {lab_pin.sym} 1100 1010 0 0 {name=l_xdac_ph3 lab=PH3}
C {lab_pin.sym} 1100 1030 0 0 {name=l_xdac_ph4 lab=PH4}
C {lab_pin.sym} 1100 1050 0 0 {name=l_xdac_ph5 lab=PH5}
C {lab_pin.sym} 1100 1070 0 0 {name=l_xdac_ph6 lab=PH6}
C {lab_pin.sym} 1100 1090 0 0 {name=l_xdac_pl0 lab=PL0}
C {lab_pin.sym} 1100 1110 0 0 {name=l_xdac_pl1 lab=PL1}
C {lab_pin.sym} 1100 1130 0 0 {name=l_xdac_pl2 lab=PL2}
C {lab_pin.sym} 1100 1150 0 0 {name=l_xdac_pl3 lab=PL3}
C {lab_pin.sym} 1100 1170 0 0 {name=l_xdac_pl4 lab=PL4}
C {lab_pin.sym} 1100 1190 0 0 {name=l_xdac_pl5 lab=PL5}
C {lab_pin.sym} 1300 620 0 1 {name=l_xdac_pl6 lab=PL6}
C {lab_pin.sym} 1300 640 0 1 {name=l_xdac_nh0 lab=NH0}
C {lab_pin.sym} 1300 660 0 1 {name=l_xdac_nh1 lab=NH1}
C {lab_pin.sym} 1300 680 0 1 {name=l_xdac_nh2 lab=NH2}
C {lab_pin.sym} 1300 700 0 1 {name=l_xdac_nh3 lab=NH3}
C {lab_pin.sym} 1300 720 0 1 {name=l_xdac_nh4 lab=NH4}
C {lab_pin.sym} 1300 740 0 1 {name=l_xdac_nh5 lab=NH5}
C {lab_pin.sym} 1300 760 0 1 {name=l_xdac_nh6 lab=NH6}
C {lab_pin.sym} 1300 780 0 1 {name=l_xdac_nl0 lab=NL0}
C {lab_pin.sym} 1300 800 0 1 {name=l_xdac_nl1 lab=NL1}
C {lab_pin.sym} 1300 820 0 1 {name=l_xdac_nl2 lab=NL2}
C {lab_pin.sym} 1300 840 0 1 {name=l_xdac_nl3 lab=NL3}
C {lab_pin.sym} 1300 860 0 1 {name=l_xdac_nl4 lab=NL4}
C {lab_pin.sym} 1300 880 0 1 {name=l_xdac_nl5 lab=NL5}
C {lab_pin.sym} 1300 900 0 1 {name=l_xdac_nl6 lab=NL6}
C {lab_pin.sym} 1300 920 0 1 {name=l_xdac_fph lab=FPH}
C {lab_pin.sym} 1300 940 0 1 {name=l_xdac_fpl lab=FPL}
C {lab_pin.sym} 1300 960 0 1 {name=l_xdac_fnh lab=FNH}
C {lab_pin.sym} 1300 980 0 1 {name=l_xdac_fnl lab=FNL}
C {lab_pin.sym} 1300 1000 0 1 {name=l_xdac_td0 lab=T0}
C {lab_pin.sym} 1300 1020 0 1 {name=l_xdac_td1 lab=T1}
C {lab_pin.sym} 1300 1040 0 1 {name=l_xdac_td2 lab=T2}
C {lab_pin.sym} 1300 1060 0 1 {name=l_xdac_td3 lab=T3}
C {lab_pin.sym} 1300 1080 0 1 {name=l_xdac_td4 lab=T4}
C {lab_pin.sym} 1300 1100 0 1 {name=l_xdac_td5 lab=T5}
C {lab_pin.sym} 1300 1120 0 1 {name=l_xdac_td6 lab=T6}
C {lab_pin.sym} 1300 1140 0 1 {name=l_xdac_v2d lab=V2}
C {lab_pin.sym} 1300 1160 0 1 {name=l_xdac_dvdd lab=DVDD}
C {lab_pin.sym} 1300 1180 0 1 {name=l_xdac_dvss lab=DVSS}
C {scarp_cancel.sym} 3000 0 0 0 {name=xlogic}
C {lab_pin.sym} 2900 -100 0 0 {name=l215 lab=CLK}
C {lab_pin.sym} 2900 -80 0 0 {name=l216 lab=PD}
C {lab_pin.sym} 2900 -60 0 0 {name=l217 lab=T0}
C {lab_pin.sym} 2900 -40 0 0 {name=l218 lab=T1}
C {lab_pin.sym} 2900 -20 0 0 {name=l219 lab=T2}
C {lab_pin.sym} 2900 0 0 0 {name=l220 lab=T3}
C {lab_pin.sym} 2900 20 0 0 {name=l221 lab=T4}
C {lab_pin.sym} 2900 40 0 0 {name=l222 lab=T5}
C {lab_pin.sym} 2900 60 0 0 {name=l223 lab=T6}
C {lab_pin.sym} 2900 80 0 0 {name=l224 lab=V2}
C {lab_pin.sym} 2900 100 0 0 {name=l225 lab=Y0}
C {lab_pin.sym} 3100 -90 0 1 {name=l226 lab=Y1}
C {lab_pin.sym} 3100 -70 0 1 {name=l227 lab=Y2}
C {lab_pin.sym} 3100 -50 0 1 {name=l228 lab=Y3}
C {lab_pin.sym} 3100 -30 0 1 {name=l229 lab=Y4}
C {lab_pin.sym} 3100 -10 0 1 {name=l230 lab=Y5}
C {lab_pin.sym} 3100 10 0 1 {name=l231 lab=Y6}
C {lab_pin.sym} 3100 30 0 1 {name=l232 lab=VALID}
C {lab_pin.sym} 3100 50 0 1 {name=l233 lab=RSTI}
C {lab_pin.sym} 3100 70 0 1 {name=l234 lab=DVDD}
C {lab_pin.sym} 3100 90 0 1 {name=l235 lab=DVSS}
C {iopin.sym} -600 -300 0 0 {name=p236 lab=AVDD}
C {iopin.sym} -600 -260 0 0 {name=p237 lab=AVSS}
C {iopin.sym} -600 -220 0 0 {name=p238 lab=DVDD}
C {iopin.sym} -600 -180 0 0 {name=p239 lab=DVSS}
C {ipin.sym} -600 -140 0 0 {name=p240 lab=VINP}
C {ipin.sym} -600 -100 0 0 {name=p241 lab=VINN}
C {ipin.sym} -600 -60 0 0 {name=p242 lab=REFP}
C {ipin.sym} -600 -20 0 0 {name=p243 lab=REFN}
C {ipin.sym} -600 20 0 0 {name=p244 lab=CLK}
C {ipin.sym} -600 60 0 0 {name=p245 lab=PD}
C {opin.sym} 3700 -300 0 0 {name=p246 lab=Y0}
C {opin.sym} 3700 -260 0 0 {name=p247 lab=Y1}
C {opin.sym} 3700 -220 0 0 {name=p248 lab=Y2}
C {opin.sym} 3700 -180 0 0 {name=p249 lab=Y3}
C {opin.sym} 3700 -140 0 0 {name=p250 lab=Y4}
C {opin.sym} 3700 -100 0 0 {name=p251 lab=Y5}
C {opin.sym} 3700 -60 0 0 {name=p252 lab=Y6}
C {opin.sym} 3700 -20 0 0 {name=p253 lab=VALID}
C {opin.sym} 3700 20 0 0 {name=p254 lab=T0}
C {opin.sym} 3700 60 0 0 {name=p255 lab=T1}
C {opin.sym} 3700 100 0 0 {name=p256 lab=T2}
C {opin.sym} 3700 140 0 0 {name=p257 lab=T3}
C {opin.sym} 3700 180 0 0 {name=p258 lab=T4}
C {opin.sym} 3700 220 0 0 {name=p259 lab=T5}
C {opin.sym} 3700 260 0 0 {name=p260 lab=T6}
C {opin.sym} 3700 300 0 0 {name=p261 lab=V2}
