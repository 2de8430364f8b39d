v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist strongarm"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=inout}
L 7 -100 -50.0 -80 -50.0 {}
T {INP} -75 -55.0 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=inout}
L 7 -100 -30.0 -80 -30.0 {}
T {INN} -75 -35.0 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=RP dir=inout}
L 7 -100 -10.0 -80 -10.0 {}
T {RP} -75 -15.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RN dir=inout}
L 7 -100 10.0 -80 10.0 {}
T {RN} -75 5.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CLK dir=inout}
L 7 -100 30.0 -80 30.0 {}
T {CLK} -75 25.0 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=Q dir=inout}
L 7 -100 50.0 -80 50.0 {}
T {Q} -75 45.0 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=QB dir=inout}
L 7 80 -40.0 100 -40.0 {}
T {QB} 75 -45.0 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DN dir=inout}
L 7 80 -20.0 100 -20.0 {}
T {DN} 75 -25.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=RD dir=inout}
L 7 80 0.0 100 0.0 {}
T {RD} 75 -5.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=AVDD dir=inout}
L 7 80 20.0 100 20.0 {}
T {AVDD} 75 15.0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=AVSS dir=inout}
L 7 80 40.0 100 40.0 {}
T {AVSS} 75 35.0 0 1 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.2 0.2 {}
