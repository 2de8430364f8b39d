v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist integ2"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -290 80 -290 {}
L 4 -80 290 80 290 {}
L 4 -80 -290 -80 290 {}
L 4 80 -290 80 290 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=INP dir=inout}
L 7 -100 -270.0 -80 -270.0 {}
T {INP} -75 -275.0 0 0 0.15 0.15 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=INN dir=inout}
L 7 -100 -250.0 -80 -250.0 {}
T {INN} -75 -255.0 0 0 0.15 0.15 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=REFP dir=inout}
L 7 -100 -230.0 -80 -230.0 {}
T {REFP} -75 -235.0 0 0 0.15 0.15 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=REFN dir=inout}
L 7 -100 -210.0 -80 -210.0 {}
T {REFN} -75 -215.0 0 0 0.15 0.15 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=VCM dir=inout}
L 7 -100 -190.0 -80 -190.0 {}
T {VCM} -75 -195.0 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=OUTP dir=inout}
L 7 -100 -170.0 -80 -170.0 {}
T {OUTP} -75 -175.0 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=OUTN dir=inout}
L 7 -100 -150.0 -80 -150.0 {}
T {OUTN} -75 -155.0 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=P1 dir=inout}
L 7 -100 -130.0 -80 -130.0 {}
T {P1} -75 -135.0 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=P1B dir=inout}
L 7 -100 -110.0 -80 -110.0 {}
T {P1B} -75 -115.0 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=P1D dir=inout}
L 7 -100 -90.0 -80 -90.0 {}
T {P1D} -75 -95.0 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=P1DB dir=inout}
L 7 -100 -70.0 -80 -70.0 {}
T {P1DB} -75 -75.0 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=P2 dir=inout}
L 7 -100 -50.0 -80 -50.0 {}
T {P2} -75 -55.0 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=P2B dir=inout}
L 7 -100 -30.0 -80 -30.0 {}
T {P2B} -75 -35.0 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=P2D dir=inout}
L 7 -100 -10.0 -80 -10.0 {}
T {P2D} -75 -15.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=P2DB dir=inout}
L 7 -100 10.0 -80 10.0 {}
T {P2DB} -75 5.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RST dir=inout}
L 7 -100 30.0 -80 30.0 {}
T {RST} -75 25.0 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RSTB dir=inout}
L 7 -100 50.0 -80 50.0 {}
T {RSTB} -75 45.0 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PH0 dir=inout}
L 7 -100 70.0 -80 70.0 {}
T {PH0} -75 65.0 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=PH1 dir=inout}
L 7 -100 90.0 -80 90.0 {}
T {PH1} -75 85.0 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=PH2 dir=inout}
L 7 -100 110.0 -80 110.0 {}
T {PH2} -75 105.0 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=PH3 dir=inout}
L 7 -100 130.0 -80 130.0 {}
T {PH3} -75 125.0 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=PH4 dir=inout}
L 7 -100 150.0 -80 150.0 {}
T {PH4} -75 145.0 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=PH5 dir=inout}
L 7 -100 170.0 -80 170.0 {}
T {PH5} -75 165.0 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=PH6 dir=inout}
L 7 -100 190.0 -80 190.0 {}
T {PH6} -75 185.0 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=PL0 dir=inout}
L 7 -100 210.0 -80 210.0 {}
T {PL0} -75 205.0 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=PL1 dir=inout}
L 7 -100 230.0 -80 230.0 {}
T {PL1} -75 225.0 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=PL2 dir=inout}
L 7 -100 250.0 -80 250.0 {}
T {PL2} -75 245.0 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=PL3 dir=inout}
L 7 -100 270.0 -80 270.0 {}
T {PL3} -75 265.0 0 0 0.15 0.15 {}
B 5 97.5 -272.5 102.5 -267.5 {name=PL4 dir=inout}
L 7 80 -270.0 100 -270.0 {}
T {PL4} 75 -275.0 0 1 0.15 0.15 {}
B 5 97.5 -252.5 102.5 -247.5 {name=PL5 dir=inout}
L 7 80 -250.0 100 -250.0 {}
T {PL5} 75 -255.0 0 1 0.15 0.15 {}
B 5 97.5 -232.5 102.5 -227.5 {name=PL6 dir=inout}
L 7 80 -230.0 100 -230.0 {}
T {PL6} 75 -235.0 0 1 0.15 0.15 {}
B 5 97.5 -212.5 102.5 -207.5 {name=NH0 dir=inout}
L 7 80 -210.0 100 -210.0 {}
T {NH0} 75 -215.0 0 1 0.15 0.15 {}
B 5 97.5 -192.5 102.5 -187.5 {name=NH1 dir=inout}
L 7 80 -190.0 100 -190.0 {}
T {NH1} 75 -195.0 0 1 0.15 0.15 {}
B 5 97.5 -172.5 102.5 -167.5 {name=NH2 dir=inout}
L 7 80 -170.0 100 -170.0 {}
T {NH2} 75 -175.0 0 1 0.15 0.15 {}
B 5 97.5 -152.5 102.5 -147.5 {name=NH3 dir=inout}
L 7 80 -150.0 100 -150.0 {}
T {NH3} 75 -155.0 0 1 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=NH4 dir=inout}
L 7 80 -130.0 100 -130.0 {}
T {NH4} 75 -135.0 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=NH5 dir=inout}
L 7 80 -110.0 100 -110.0 {}
T {NH5} 75 -115.0 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=NH6 dir=inout}
L 7 80 -90.0 100 -90.0 {}
T {NH6} 75 -95.0 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=NL0 dir=inout}
L 7 80 -70.0 100 -70.0 {}
T {NL0} 75 -75.0 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=NL1 dir=inout}
L 7 80 -50.0 100 -50.0 {}
T {NL1} 75 -55.0 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=NL2 dir=inout}
L 7 80 -30.0 100 -30.0 {}
T {NL2} 75 -35.0 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=NL3 dir=inout}
L 7 80 -10.0 100 -10.0 {}
T {NL3} 75 -15.0 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=NL4 dir=inout}
L 7 80 10.0 100 10.0 {}
T {NL4} 75 5.0 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=NL5 dir=inout}
L 7 80 30.0 100 30.0 {}
T {NL5} 75 25.0 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=NL6 dir=inout}
L 7 80 50.0 100 50.0 {}
T {NL6} 75 45.0 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=FPH dir=inout}
L 7 80 70.0 100 70.0 {}
T {FPH} 75 65.0 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=FPL dir=inout}
L 7 80 90.0 100 90.0 {}
T {FPL} 75 85.0 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=FNH dir=inout}
L 7 80 110.0 100 110.0 {}
T {FNH} 75 105.0 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=FNL dir=inout}
L 7 80 130.0 100 130.0 {}
T {FNL} 75 125.0 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=VBN2 dir=inout}
L 7 80 150.0 100 150.0 {}
T {VBN2} 75 145.0 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=VBNC2 dir=inout}
L 7 80 170.0 100 170.0 {}
T {VBNC2} 75 165.0 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=VBP2 dir=inout}
L 7 80 190.0 100 190.0 {}
T {VBP2} 75 185.0 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=VBPC2 dir=inout}
L 7 80 210.0 100 210.0 {}
T {VBPC2} 75 205.0 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=VBCM2 dir=inout}
L 7 80 230.0 100 230.0 {}
T {VBCM2} 75 225.0 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=AVDD dir=inout}
L 7 80 250.0 100 250.0 {}
T {AVDD} 75 245.0 0 1 0.15 0.15 {}
B 5 97.5 267.5 102.5 272.5 {name=AVSS dir=inout}
L 7 80 270.0 100 270.0 {}
T {AVSS} 75 265.0 0 1 0.15 0.15 {}
T {@symname} -30 -310 0 0 0.25 0.25 {}
T {@name} -30 295 0 0 0.2 0.2 {}
T {written by xschem/draw.tcl} -30 315 0 0 0.1 0.1 {}
