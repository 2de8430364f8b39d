v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist clkgen"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=CLK dir=inout}
L 7 -100 -90.0 -80 -90.0 {}
T {CLK} -75 -95.0 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=RSTI dir=inout}
L 7 -100 -70.0 -80 -70.0 {}
T {RSTI} -75 -75.0 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=RDY dir=inout}
L 7 -100 -50.0 -80 -50.0 {}
T {RDY} -75 -55.0 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RDYB dir=inout}
L 7 -100 -30.0 -80 -30.0 {}
T {RDYB} -75 -35.0 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RD2 dir=inout}
L 7 -100 -10.0 -80 -10.0 {}
T {RD2} -75 -15.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=DN2 dir=inout}
L 7 -100 10.0 -80 10.0 {}
T {DN2} -75 5.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=P1 dir=inout}
L 7 -100 30.0 -80 30.0 {}
T {P1} -75 25.0 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=P1B dir=inout}
L 7 -100 50.0 -80 50.0 {}
T {P1B} -75 45.0 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=P1D dir=inout}
L 7 -100 70.0 -80 70.0 {}
T {P1D} -75 65.0 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=P1DB dir=inout}
L 7 -100 90.0 -80 90.0 {}
T {P1DB} -75 85.0 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=P2 dir=inout}
L 7 80 -80.0 100 -80.0 {}
T {P2} 75 -85.0 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=P2B dir=inout}
L 7 80 -60.0 100 -60.0 {}
T {P2B} 75 -65.0 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=P2D dir=inout}
L 7 80 -40.0 100 -40.0 {}
T {P2D} 75 -45.0 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=P2DB dir=inout}
L 7 80 -20.0 100 -20.0 {}
T {P2DB} 75 -25.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=CKC dir=inout}
L 7 80 0.0 100 0.0 {}
T {CKC} 75 -5.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=RST dir=inout}
L 7 80 20.0 100 20.0 {}
T {RST} 75 15.0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=RSTB dir=inout}
L 7 80 40.0 100 40.0 {}
T {RSTB} 75 35.0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=DVDD dir=inout}
L 7 80 60.0 100 60.0 {}
T {DVDD} 75 55.0 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=DVSS dir=inout}
L 7 80 80.0 100 80.0 {}
T {DVSS} 75 75.0 0 1 0.15 0.15 {}
T {@symname} -30 -140 0 0 0.25 0.25 {}
T {@name} -30 125 0 0 0.2 0.2 {}
