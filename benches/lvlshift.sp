lvlshift: a comparator code into the DVDD domain, the own cell beside the kit's level shifter
* {vdd} is AVDD (comparators), {dvdd} is DVDD (logic). Each cell and each load has its own DVDD
* source. The test pin's load, one sc_hd input of the die's test logic behind 50 fF of wire, counts
* with the shifter; the logic's input belongs to the logic and is read apart.
Va avdd 0 {vdd}
Vds dvdds 0 {dvdd}
Vdp dvddp 0 {dvdd}
Vdl dvddl 0 {dvdd}
Vks dvddk 0 {dvdd}
Vkp dvddkp 0 {dvdd}
Vkl dvddkl 0 {dvdd}
Vki avddk 0 {vdd}

* code source: low, high from 50 ns, low from 450 ns
Vin in 0 pwl(0 0 50n 0 51n {vdd} 450n {vdd} 451n 0)

* comparator output stage on AVDD, as in strongarm: qbi and qi stand for the SR latch outputs,
* Q is driven from qbi and QB from qi, so QB falls one gate after Q rises
XDa qbi in avdd avdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDb qbi in 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDc qi qbi avdd avdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDd qi qbi 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDe q qbi avdd avdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDf q qbi 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg qb qi avdd avdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDh qb qi 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dacdrv's gates and the wire on each comparator output (estimate)
Cq q 0 10f
Cqb qb 0 10f

* own cell; the zero sources read the current that it draws from the AVDD outputs
Vsa q a 0
Vsb qb ab 0
Xls a ab x dvdds 0 lvlshift

* the same comparator stage for the kit cell, which takes Q alone
XKa kqbi in avdd avdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKb kqbi in 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKe kq kqbi avdd avdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKf kq kqbi 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ckq kq 0 10f
Vka kq ka 0
Xkit ka 0 dvddk avddk dvddk kx sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

* loads on each output: one sc_hd input of the logic and 10 fF of wire, and the test pin: 50 fF
* of die wire into one sc_hd input of the die's test logic
Xlog x 0 0 dvddl dvddl xl sky130_fd_sc_hd__buf_1
Cx x 0 60f
Cxl xl 0 5f
Xpin x 0 0 dvddp dvddp xp sky130_fd_sc_hd__buf_1
Cxp xp 0 5f
Xklog kx 0 0 dvddkl dvddkl kxl sky130_fd_sc_hd__buf_1
Ckx kx 0 60f
Ckxl kxl 0 5f
Xkpin kx 0 0 dvddkp dvddkp kxp sky130_fd_sc_hd__buf_1
Ckxp kxp 0 5f

* At ngspice's reltol of 1e-3, node drift within the tolerance read as static current: 0.197 nA at
* ss_cold (DVDD 1.98 V, AVDD 1.62 V) against 0.025 nA at 1e-5 and 1e-6, which agree within 2 %
* there and at ff_hot. The circuit is small, so the tight tolerance costs about a second.
.option reltol=1e-6
.control
set num_threads=1
save avdd dvdds a x xp ka kx kxp i(Vds) i(Vdp) i(Vdl) i(Vks) i(Vkp) i(Vkl) i(Vki) i(Vsa) i(Vsb) i(Vka)
tran 10p 850n 0 0.2n
let ha = 0.5*v(avdd)[0]
let hd = 0.5*v(dvdds)[0]
let dv = v(dvdds)[0]

* delays from A through AVDD/2 to X, and to the test pin, through DVDD/2
meas tran tar when v(a)=$&ha rise=1
meas tran taf when v(a)=$&ha fall=1
meas tran txr when v(x)=$&hd rise=1
meas tran txf when v(x)=$&hd fall=1
meas tran tpr when v(xp)=$&hd rise=1
meas tran tpf when v(xp)=$&hd fall=1
meas tran tkar when v(ka)=$&ha rise=1
meas tran tkaf when v(ka)=$&ha fall=1
meas tran tkxr when v(kx)=$&hd rise=1
meas tran tkxf when v(kx)=$&hd fall=1
meas tran tkpr when v(kxp)=$&hd rise=1
meas tran tkpf when v(kxp)=$&hd fall=1
let x_rise = (txr - tar)*1e9
let x_fall = (txf - taf)*1e9
let pin_rise = (tpr - tar)*1e9
let pin_fall = (tpf - taf)*1e9
let delay_ns = max(vecmax(x_rise), vecmax(x_fall))
let pin_delay_ns = max(vecmax(pin_rise), vecmax(pin_fall))
let kx_rise = (tkxr - tkar)*1e9
let kx_fall = (tkxf - tkaf)*1e9
let kpin_rise = (tkpr - tkar)*1e9
let kpin_fall = (tkpf - tkaf)*1e9
let kit_delay_ns = max(vecmax(kx_rise), vecmax(kx_fall))
let kit_pin_delay_ns = max(vecmax(kpin_rise), vecmax(kpin_fall))
echo "x_rise_ns = $&x_rise"
echo "x_fall_ns = $&x_fall"
echo "pin_rise_ns = $&pin_rise"
echo "pin_fall_ns = $&pin_fall"
echo "delay_ns = $&delay_ns"
echo "pin_delay_ns = $&pin_delay_ns"
echo "kit_x_rise_ns = $&kx_rise"
echo "kit_x_fall_ns = $&kx_fall"
echo "kit_delay_ns = $&kit_delay_ns"
echo "kit_pin_delay_ns = $&kit_pin_delay_ns"

* output edges, 10 to 90 % of DVDD, worst of rise and fall
let lo = 0.1*dv
let hi = 0.9*dv
meas tran xr1 when v(x)=$&lo rise=1
meas tran xr2 when v(x)=$&hi rise=1
meas tran xf1 when v(x)=$&hi fall=1
meas tran xf2 when v(x)=$&lo fall=1
meas tran kxr1 when v(kx)=$&lo rise=1
meas tran kxr2 when v(kx)=$&hi rise=1
meas tran kxf1 when v(kx)=$&hi fall=1
meas tran kxf2 when v(kx)=$&lo fall=1
let edge_ns = max(xr2 - xr1, xf2 - xf1)*1e9
let kit_edge_ns = max(kxr2 - kxr1, kxf2 - kxf1)*1e9
echo "edge_ns = $&edge_ns"
echo "kit_edge_ns = $&kit_edge_ns"

* static currents, means over 190 ns that start 200 ns after each edge
* DVDD figures are signed, drawn from the pin; the AVDD outputs' figure is a magnitude (gate
* leakage only, of either sign)
meas tran ids_h avg i(Vds) from=250n to=440n
meas tran ids_l avg i(Vds) from=650n to=840n
meas tran ia_h avg i(Vsa) from=250n to=440n
meas tran ib_h avg i(Vsb) from=250n to=440n
meas tran ia_l avg i(Vsa) from=650n to=840n
meas tran ib_l avg i(Vsb) from=650n to=840n
meas tran idp_h avg i(Vdp) from=250n to=440n
meas tran idp_l avg i(Vdp) from=650n to=840n
meas tran ikp_h avg i(Vkp) from=250n to=440n
meas tran ikp_l avg i(Vkp) from=650n to=840n
meas tran idl_h avg i(Vdl) from=250n to=440n
meas tran idl_l avg i(Vdl) from=650n to=840n
meas tran iks_h avg i(Vks) from=250n to=440n
meas tran iks_l avg i(Vks) from=650n to=840n
meas tran iki_h avg i(Vki) from=250n to=440n
meas tran iki_l avg i(Vki) from=650n to=840n
meas tran ika_h avg i(Vka) from=250n to=440n
meas tran ika_l avg i(Vka) from=650n to=840n
meas tran ikl_h avg i(Vkl) from=250n to=440n
meas tran ikl_l avg i(Vkl) from=650n to=840n
let dvdd_high_ua = -ids_h*1e6
let dvdd_low_ua = -ids_l*1e6
let avdd_high_ua = (abs(ia_h) + abs(ib_h))*1e6
let avdd_low_ua = (abs(ia_l) + abs(ib_l))*1e6
let pin_high_ua = -idp_h*1e6
let pin_low_ua = -idp_l*1e6
let static_ua = max(dvdd_high_ua + pin_high_ua + avdd_high_ua, dvdd_low_ua + pin_low_ua + avdd_low_ua)
let logic_high_ua = -idl_h*1e6
let logic_low_ua = -idl_l*1e6
let kit_dvdd_high_ua = -iks_h*1e6
let kit_dvdd_low_ua = -iks_l*1e6
let kit_avdd_high_ua = (abs(iki_h) + abs(ika_h))*1e6
let kit_avdd_low_ua = (abs(iki_l) + abs(ika_l))*1e6
let kit_pin_high_ua = -ikp_h*1e6
let kit_pin_low_ua = -ikp_l*1e6
let kit_static_ua = max(kit_dvdd_high_ua + kit_pin_high_ua + kit_avdd_high_ua, kit_dvdd_low_ua + kit_pin_low_ua + kit_avdd_low_ua)
let kit_logic_high_ua = -ikl_h*1e6
let kit_logic_low_ua = -ikl_l*1e6
echo "dvdd_high_ua = $&dvdd_high_ua"
echo "dvdd_low_ua = $&dvdd_low_ua"
echo "avdd_high_ua = $&avdd_high_ua"
echo "avdd_low_ua = $&avdd_low_ua"
echo "pin_high_ua = $&pin_high_ua"
echo "pin_low_ua = $&pin_low_ua"
echo "static_ua = $&static_ua"
echo "logic_high_ua = $&logic_high_ua"
echo "logic_low_ua = $&logic_low_ua"
echo "kit_dvdd_high_ua = $&kit_dvdd_high_ua"
echo "kit_dvdd_low_ua = $&kit_dvdd_low_ua"
echo "kit_avdd_high_ua = $&kit_avdd_high_ua"
echo "kit_avdd_low_ua = $&kit_avdd_low_ua"
echo "kit_pin_high_ua = $&kit_pin_high_ua"
echo "kit_pin_low_ua = $&kit_pin_low_ua"
echo "kit_static_ua = $&kit_static_ua"
echo "kit_logic_high_ua = $&kit_logic_high_ua"
echo "kit_logic_low_ua = $&kit_logic_low_ua"

* output levels: worst distance from the rail, in % of DVDD, in each static window
meas tran xh min v(x) from=250n to=440n
meas tran xl max v(x) from=650n to=840n
meas tran ph min v(xp) from=250n to=440n
meas tran pl max v(xp) from=650n to=840n
meas tran kxh min v(kx) from=250n to=440n
meas tran kxl max v(kx) from=650n to=840n
let level_pct = max(dv - xh, xl)/dv*100
let pin_level_pct = max(dv - ph, pl)/dv*100
let kit_level_pct = max(dv - kxh, kxl)/dv*100
echo "level_pct = $&level_pct"
echo "pin_level_pct = $&pin_level_pct"
echo "kit_level_pct = $&kit_level_pct"
.endc
.end
