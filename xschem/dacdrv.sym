v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist dacdrv"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -320 80 -320 {}
L 4 -80 320 80 320 {}
L 4 -80 -320 -80 320 {}
L 4 80 -320 80 320 {}
B 5 -102.5 -292.5 -97.5 -287.5 {name=T0 dir=inout}
L 7 -100 -290.0 -80 -290.0 {}
T {T0} -75 -295.0 0 0 0.15 0.15 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=T1 dir=inout}
L 7 -100 -270.0 -80 -270.0 {}
T {T1} -75 -275.0 0 0 0.15 0.15 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=T2 dir=inout}
L 7 -100 -250.0 -80 -250.0 {}
T {T2} -75 -255.0 0 0 0.15 0.15 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=T3 dir=inout}
L 7 -100 -230.0 -80 -230.0 {}
T {T3} -75 -235.0 0 0 0.15 0.15 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=T4 dir=inout}
L 7 -100 -210.0 -80 -210.0 {}
T {T4} -75 -215.0 0 0 0.15 0.15 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=T5 dir=inout}
L 7 -100 -190.0 -80 -190.0 {}
T {T5} -75 -195.0 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=T6 dir=inout}
L 7 -100 -170.0 -80 -170.0 {}
T {T6} -75 -175.0 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=TB0 dir=inout}
L 7 -100 -150.0 -80 -150.0 {}
T {TB0} -75 -155.0 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=TB1 dir=inout}
L 7 -100 -130.0 -80 -130.0 {}
T {TB1} -75 -135.0 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=TB2 dir=inout}
L 7 -100 -110.0 -80 -110.0 {}
T {TB2} -75 -115.0 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TB3 dir=inout}
L 7 -100 -90.0 -80 -90.0 {}
T {TB3} -75 -95.0 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TB4 dir=inout}
L 7 -100 -70.0 -80 -70.0 {}
T {TB4} -75 -75.0 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=TB5 dir=inout}
L 7 -100 -50.0 -80 -50.0 {}
T {TB5} -75 -55.0 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TB6 dir=inout}
L 7 -100 -30.0 -80 -30.0 {}
T {TB6} -75 -35.0 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=V2 dir=inout}
L 7 -100 -10.0 -80 -10.0 {}
T {V2} -75 -15.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=V2B dir=inout}
L 7 -100 10.0 -80 10.0 {}
T {V2B} -75 5.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=P2D dir=inout}
L 7 -100 30.0 -80 30.0 {}
T {P2D} -75 25.0 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=PH0 dir=inout}
L 7 -100 50.0 -80 50.0 {}
T {PH0} -75 45.0 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PH1 dir=inout}
L 7 -100 70.0 -80 70.0 {}
T {PH1} -75 65.0 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=PH2 dir=inout}
L 7 -100 90.0 -80 90.0 {}
T {PH2} -75 85.0 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=PH3 dir=inout}
L 7 -100 110.0 -80 110.0 {}
T {PH3} -75 105.0 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=PH4 dir=inout}
L 7 -100 130.0 -80 130.0 {}
T {PH4} -75 125.0 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=PH5 dir=inout}
L 7 -100 150.0 -80 150.0 {}
T {PH5} -75 145.0 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=PH6 dir=inout}
L 7 -100 170.0 -80 170.0 {}
T {PH6} -75 165.0 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=PL0 dir=inout}
L 7 -100 190.0 -80 190.0 {}
T {PL0} -75 185.0 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=PL1 dir=inout}
L 7 -100 210.0 -80 210.0 {}
T {PL1} -75 205.0 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=PL2 dir=inout}
L 7 -100 230.0 -80 230.0 {}
T {PL2} -75 225.0 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=PL3 dir=inout}
L 7 -100 250.0 -80 250.0 {}
T {PL3} -75 245.0 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=PL4 dir=inout}
L 7 -100 270.0 -80 270.0 {}
T {PL4} -75 265.0 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=PL5 dir=inout}
L 7 -100 290.0 -80 290.0 {}
T {PL5} -75 285.0 0 0 0.15 0.15 {}
B 5 97.5 -282.5 102.5 -277.5 {name=PL6 dir=inout}
L 7 80 -280.0 100 -280.0 {}
T {PL6} 75 -285.0 0 1 0.15 0.15 {}
B 5 97.5 -262.5 102.5 -257.5 {name=NH0 dir=inout}
L 7 80 -260.0 100 -260.0 {}
T {NH0} 75 -265.0 0 1 0.15 0.15 {}
B 5 97.5 -242.5 102.5 -237.5 {name=NH1 dir=inout}
L 7 80 -240.0 100 -240.0 {}
T {NH1} 75 -245.0 0 1 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=NH2 dir=inout}
L 7 80 -220.0 100 -220.0 {}
T {NH2} 75 -225.0 0 1 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=NH3 dir=inout}
L 7 80 -200.0 100 -200.0 {}
T {NH3} 75 -205.0 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=NH4 dir=inout}
L 7 80 -180.0 100 -180.0 {}
T {NH4} 75 -185.0 0 1 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=NH5 dir=inout}
L 7 80 -160.0 100 -160.0 {}
T {NH5} 75 -165.0 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=NH6 dir=inout}
L 7 80 -140.0 100 -140.0 {}
T {NH6} 75 -145.0 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=NL0 dir=inout}
L 7 80 -120.0 100 -120.0 {}
T {NL0} 75 -125.0 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=NL1 dir=inout}
L 7 80 -100.0 100 -100.0 {}
T {NL1} 75 -105.0 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=NL2 dir=inout}
L 7 80 -80.0 100 -80.0 {}
T {NL2} 75 -85.0 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=NL3 dir=inout}
L 7 80 -60.0 100 -60.0 {}
T {NL3} 75 -65.0 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=NL4 dir=inout}
L 7 80 -40.0 100 -40.0 {}
T {NL4} 75 -45.0 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=NL5 dir=inout}
L 7 80 -20.0 100 -20.0 {}
T {NL5} 75 -25.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=NL6 dir=inout}
L 7 80 0.0 100 0.0 {}
T {NL6} 75 -5.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=FPH dir=inout}
L 7 80 20.0 100 20.0 {}
T {FPH} 75 15.0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=FPL dir=inout}
L 7 80 40.0 100 40.0 {}
T {FPL} 75 35.0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=FNH dir=inout}
L 7 80 60.0 100 60.0 {}
T {FNH} 75 55.0 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=FNL dir=inout}
L 7 80 80.0 100 80.0 {}
T {FNL} 75 75.0 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=TD0 dir=inout}
L 7 80 100.0 100 100.0 {}
T {TD0} 75 95.0 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=TD1 dir=inout}
L 7 80 120.0 100 120.0 {}
T {TD1} 75 115.0 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=TD2 dir=inout}
L 7 80 140.0 100 140.0 {}
T {TD2} 75 135.0 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=TD3 dir=inout}
L 7 80 160.0 100 160.0 {}
T {TD3} 75 155.0 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=TD4 dir=inout}
L 7 80 180.0 100 180.0 {}
T {TD4} 75 175.0 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=TD5 dir=inout}
L 7 80 200.0 100 200.0 {}
T {TD5} 75 195.0 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=TD6 dir=inout}
L 7 80 220.0 100 220.0 {}
T {TD6} 75 215.0 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=V2D dir=inout}
L 7 80 240.0 100 240.0 {}
T {V2D} 75 235.0 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=DVDD dir=inout}
L 7 80 260.0 100 260.0 {}
T {DVDD} 75 255.0 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=DVSS dir=inout}
L 7 80 280.0 100 280.0 {}
T {DVSS} 75 275.0 0 1 0.15 0.15 {}
T {@symname} -30 -340 0 0 0.25 0.25 {}
T {@name} -30 325 0 0 0.2 0.2 {}
