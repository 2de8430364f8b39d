* clkgen: non-overlapping phases, comparator clock and reset sequencing in sky130_fd_sc_hd
.subckt clkgen CLK RSTI RDY RDYB RD2 DN2 P1 P1B P1D P1DB P2 P2B P2D P2DB CKC RST RSTB DVDD DVSS

* input buffer, stopped by RSTI
* RSTI holds the internal clock high, so the phases rest in P1 with P2D low: the DAC switches are
* open, and the arrays, the reference pins and DVDD see no switching in power-down. RSTI falls just
* after a rising CLK edge, while CLK is already high, so the first phase after release is whole.
Xin0 RSTI CLK DVSS DVSS DVDD DVDD clkn sky130_fd_sc_hd__nor2_1
Xin1 clkn DVSS DVSS DVDD DVDD clkp sky130_fd_sc_hd__clkinv_1

* P1 branch
* Its long delay sets the decision gap between the fall of P2 and the rise of P1 (R1). The delay
* stages are inverters loaded by MIM capacitors, a quarter of the devices of a delay-cell chain.
Xn1 clkn p2d_fb DVSS DVSS DVDD DVDD a1 sky130_fd_sc_hd__nor2_1
Xd1a a1 DVSS DVSS DVDD DVDD a1a sky130_fd_sc_hd__inv_1
XC1a a1a DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xd1b a1a DVSS DVSS DVDD DVDD a1b sky130_fd_sc_hd__inv_1
XC1b a1b DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xd1c a1b DVSS DVSS DVDD DVDD a1c sky130_fd_sc_hd__inv_1
XC1c a1c DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xd1d a1c DVSS DVSS DVDD DVDD a1d sky130_fd_sc_hd__inv_1
XC1d a1d DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xd1e a1d DVSS DVSS DVDD DVDD a1e sky130_fd_sc_hd__inv_1
XC1e a1e DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* P1 rises when the delay has run out and, once the comparators are enabled, every comparator has
* decided. The decisions run on AVDD and the delay on DVDD: with DVDD 0.36 V above AVDD at ss_cold
* the delay alone shrank from 8.79 to 5.14 ns and the last decision came 0.46 ns after P1D rose.
Xd1g cmpen und early a1e DVSS DVSS DVDD DVDD p1i sky130_fd_sc_hd__a31oi_2

* time-out of the wait
* A comparator balanced exactly (both integrators at zero after reset, no noise in a simulation)
* need never decide, and P1 would then wait for ever with nothing to move u1 off the balance.
* early falls four loaded stages after a1e.
Xt1a a1e DVSS DVSS DVDD DVDD t1a sky130_fd_sc_hd__inv_1
XCt1a t1a DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xt1b t1a DVSS DVSS DVDD DVDD t1b sky130_fd_sc_hd__inv_1
XCt1b t1b DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xt1c t1b DVSS DVSS DVDD DVDD t1c sky130_fd_sc_hd__inv_1
XCt1c t1c DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xt1d t1c DVSS DVSS DVDD DVDD early sky130_fd_sc_hd__inv_1
XCt1d early DVSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* P1D follows the driven P1 line, so that the top-plate switches are off before the bottom-plate
* switches open, whatever the line's load (bottom-plate sampling); from p1i, P1D fell 0.2 ns
* before the extracted P1 line did
Xd1h P1 DVSS DVSS DVDD DVDD p1dn sky130_fd_sc_hd__inv_1
XC1h p1dn DVSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xd1i p1dn DVSS DVSS DVDD DVDD p1di sky130_fd_sc_hd__inv_2

* P2 branch: only the non-overlap after P1D falls
Xn2 clkp p1di DVSS DVSS DVDD DVDD a2 sky130_fd_sc_hd__nor2_1
Xd2a a2 DVSS DVSS DVDD DVDD a2a sky130_fd_sc_hd__inv_1
XC2a a2a DVSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xd2b a2a DVSS DVSS DVDD DVDD p2i sky130_fd_sc_hd__inv_2
* P2D rises with p2i, as early as before, so that the DAC charge has the whole phase to settle,
* and falls only after the driven P2 line has fallen: the DAC switches open after the top-plate
* switches. From the P2 line on both edges, P2D rose later and the settle bench read 0.0986 % FS
* at ss_cold.
Xd2c p2i P2 DVSS DVSS DVDD DVDD p2dn sky130_fd_sc_hd__nor2_1
XC2c p2dn DVSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xd2d p2dn DVSS DVSS DVDD DVDD p2d_fb sky130_fd_sc_hd__inv_2

* phase drivers; P1, P2 and their complements carry the top-plate TG gates of both integrators
* and the CMFB; the extracted integ1 alone puts 65 fF of wiring on each, hence inv_4
Xp1a p1i DVSS DVSS DVDD DVDD P1B sky130_fd_sc_hd__inv_4
Xp1b P1B DVSS DVSS DVDD DVDD P1 sky130_fd_sc_hd__inv_4
Xq1a p1di DVSS DVSS DVDD DVDD P1DB sky130_fd_sc_hd__inv_4
Xq1b P1DB DVSS DVSS DVDD DVDD P1D sky130_fd_sc_hd__inv_4
Xp2a p2i DVSS DVSS DVDD DVDD P2B sky130_fd_sc_hd__inv_4
Xp2b P2B DVSS DVSS DVDD DVDD P2 sky130_fd_sc_hd__inv_4
Xq2a p2d_fb DVSS DVSS DVDD DVDD P2DB sky130_fd_sc_hd__inv_2
Xq2b P2DB DVSS DVSS DVDD DVDD P2D sky130_fd_sc_hd__inv_2

* decisions from AVDD
* The flash's flags (RDY, RDYB) and the stage-2 comparator's (RD2, DN2) reach NMOS gates only, under
* a cross-coupled DVDD latch, so nothing draws static current with either supply 0.36 V higher.
* The series pair pulls dcdn low once both banks have decided; either undecided flag pulls dcd low.
* The latch's nodes are not named after the ports: ngspice reads rdy as RDY, the flash's flag.
* 2:1 over the PMOS keeps the latch writable at 1.62 V on its NMOS gates against 1.98 V on DVDD.
XRa dcdn RDY dcds DVSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRb dcds RD2 DVSS DVSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XUa dcd RDYB DVSS DVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XUb dcd DN2 DVSS DVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPa dcdn dcd DVDD DVDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb dcd dcdn DVDD DVDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xw0 dcd DVSS DVSS DVDD DVDD und sky130_fd_sc_hd__inv_1

* reset sequencing
* The comparators are enabled at the first falling CLK edge after RSTI falls and the integrators
* one clock later, so the first integration after wake-up uses codes decided with both integrators
* at zero instead of codes held from before power-down.
Xr0 RSTI DVSS DVSS DVDD DVDD rstin sky130_fd_sc_hd__inv_1
Xr1 clkp DVDD rstin DVSS DVSS DVDD DVDD cmpen sky130_fd_sc_hd__dfrtn_1
Xr2 clkp cmpen rstin DVSS DVSS DVDD DVDD inten sky130_fd_sc_hd__dfrtn_1
Xr3 inten DVSS DVSS DVDD DVDD RST sky130_fd_sc_hd__inv_2
Xr4 RST DVSS DVSS DVDD DVDD RSTB sky130_fd_sc_hd__inv_2

* comparator clock: rises as P2 falls, held low until enabled
Xc0 p2i cmpen DVSS DVSS DVDD DVDD ckci sky130_fd_sc_hd__nor2b_1
Xc1 ckci DVSS DVSS DVDD DVDD ckcb sky130_fd_sc_hd__inv_1
Xc2 ckcb DVSS DVSS DVDD DVDD CKC sky130_fd_sc_hd__inv_4
.ends clkgen
