v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist flash"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INP dir=inout}
L 7 -100 -120.0 -80 -120.0 {}
T {INP} -75 -125.0 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INN dir=inout}
L 7 -100 -100.0 -80 -100.0 {}
T {INN} -75 -105.0 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=REFP dir=inout}
L 7 -100 -80.0 -80 -80.0 {}
T {REFP} -75 -85.0 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=REFN dir=inout}
L 7 -100 -60.0 -80 -60.0 {}
T {REFN} -75 -65.0 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=inout}
L 7 -100 -40.0 -80 -40.0 {}
T {PD} -75 -45.0 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=inout}
L 7 -100 -20.0 -80 -20.0 {}
T {CLK} -75 -25.0 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T0 dir=inout}
L 7 -100 0.0 -80 0.0 {}
T {T0} -75 -5.0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T1 dir=inout}
L 7 -100 20.0 -80 20.0 {}
T {T1} -75 15.0 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T2 dir=inout}
L 7 -100 40.0 -80 40.0 {}
T {T2} -75 35.0 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T3 dir=inout}
L 7 -100 60.0 -80 60.0 {}
T {T3} -75 55.0 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T4 dir=inout}
L 7 -100 80.0 -80 80.0 {}
T {T4} -75 75.0 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T5 dir=inout}
L 7 -100 100.0 -80 100.0 {}
T {T5} -75 95.0 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T6 dir=inout}
L 7 -100 120.0 -80 120.0 {}
T {T6} -75 115.0 0 0 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=TB0 dir=inout}
L 7 80 -110.0 100 -110.0 {}
T {TB0} 75 -115.0 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=TB1 dir=inout}
L 7 80 -90.0 100 -90.0 {}
T {TB1} 75 -95.0 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=TB2 dir=inout}
L 7 80 -70.0 100 -70.0 {}
T {TB2} 75 -75.0 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=TB3 dir=inout}
L 7 80 -50.0 100 -50.0 {}
T {TB3} 75 -55.0 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=TB4 dir=inout}
L 7 80 -30.0 100 -30.0 {}
T {TB4} 75 -35.0 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=TB5 dir=inout}
L 7 80 -10.0 100 -10.0 {}
T {TB5} 75 -15.0 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=TB6 dir=inout}
L 7 80 10.0 100 10.0 {}
T {TB6} 75 5.0 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VCM dir=inout}
L 7 80 30.0 100 30.0 {}
T {VCM} 75 25.0 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=RDY dir=inout}
L 7 80 50.0 100 50.0 {}
T {RDY} 75 45.0 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=RDYB dir=inout}
L 7 80 70.0 100 70.0 {}
T {RDYB} 75 65.0 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=AVDD dir=inout}
L 7 80 90.0 100 90.0 {}
T {AVDD} 75 85.0 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=AVSS dir=inout}
L 7 80 110.0 100 110.0 {}
T {AVSS} 75 105.0 0 1 0.15 0.15 {}
T {@symname} -30 -170 0 0 0.25 0.25 {}
T {@name} -30 155 0 0 0.2 0.2 {}
