v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 110 80 110 {}
L 4 -80 -50 -80 110 {}
L 4 80 -50 80 110 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PD dir=inout}
L 7 -100 -30.0 -80 -30.0 {}
T {PD} -75 -35.0 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=inout}
L 7 -100 -10.0 -80 -10.0 {}
T {VBN} -75 -15.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBNC dir=inout}
L 7 -100 10.0 -80 10.0 {}
T {VBNC} -75 5.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBP dir=inout}
L 7 -100 30.0 -80 30.0 {}
T {VBP} -75 25.0 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VBPC dir=inout}
L 7 80 -30.0 100 -30.0 {}
T {VBPC} 75 -35.0 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VBCM dir=inout}
L 7 80 -10.0 100 -10.0 {}
T {VBCM} 75 -15.0 0 1 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VBN2 dir=inout}
L 7 -100 50.0 -80 50.0 {}
T {VBN2} -75 45.0 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VBNC2 dir=inout}
L 7 -100 70.0 -80 70.0 {}
T {VBNC2} -75 65.0 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VBP2 dir=inout}
L 7 -100 90.0 -80 90.0 {}
T {VBP2} -75 85.0 0 0 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VBPC2 dir=inout}
L 7 80 50.0 100 50.0 {}
T {VBPC2} 75 45.0 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=VBCM2 dir=inout}
L 7 80 70.0 100 70.0 {}
T {VBCM2} 75 65.0 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=AVDD dir=inout}
L 7 80 10.0 100 10.0 {}
T {AVDD} 75 5.0 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=AVSS dir=inout}
L 7 80 30.0 100 30.0 {}
T {AVSS} 75 25.0 0 1 0.15 0.15 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} -30 115 0 0 0.2 0.2 {}
T {written by xschem/draw.tcl} -30 135 0 0 0.1 0.1 {}
