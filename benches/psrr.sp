psrr: first integrator held in its integration phase, supply against reference path
.include integ1_fixture.spice
.include ../cells/integ2.spice
.include ../cells/flash.spice
.param f=300k tsup=2u tref={2u + 2/300k}

* Gear integration: with the trapezoidal rule and steps up to 20 ns, one mismatch draw at ff_hot
* (seed 11) flipped clkgen's enable flop on a rising edge (a floating node inside the flop's slave
* stack stepped to -1.29 V), the clocks fell into a two-cycle pattern and the integrator never
* took the reference tone (12.18 dB). With Gear, or reltol 1e-4 at twice the time, the same draw
* reads 71.9 dB (74.1 dB).
.options method=gear
* KLU instead of Sparse 1.3: at ss_cold this deck read 61.690 dB in 84 s of CPU, against 61.817 dB
* in 110 s with Sparse (signoff sim signoff/scarp.toml psrr --corner ss_cold --samples 0, commit
* 3728865 and this deck). The pre-roll stays: with PD low from the start and RSTI at 20 ns, or with
* CLK held high until RSTI falls (clkgen holds its clock while RSTI is high), the same ss_cold run
* read 67.2 dB. At tt (commit 3728865) the supply tone at the output is 2.8 uV, 65.0 dB below the
* reference tone's 4.9 mV, beside a drift of 18.6 uV over the period (ua to ub) that is removed as
* a straight line, so small changes before the tones move the figure by several dB.
.options klu

* supplies; the analog supply carries the first test tone, two whole periods from tsup
VAVDD avdd_dc 0 {vdd}
BSUP AVDD avdd_dc v = 10m*sin(2*pi*f*(time - tsup))*u(time - tsup)*u(tsup + 2/f - time)
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0

* references, 50 ohm each; the second tone, antiphase 5 mV each, two whole periods from tref
VREFP refp_dc 0 1.3
BREFP refp_source refp_dc v = 5m*sin(2*pi*f*(time - tref))*u(time - tref)*u(tref + 2/f - time)
RREFP refp_source REFP 50
VREFN refn_dc 0 0.5
BREFN refn_source refn_dc v = -5m*sin(2*pi*f*(time - tref))*u(time - tref)*u(tref + 2/f - time)
RREFN refn_source REFN 50

* x = 1 against k = 7 keeps the state near zero, and with every unit on a reference the
* integration-phase path from REFP - REFN to the output has the full gain Cs1/Ci1
VINP vinp_source 0 1.3
RINP vinp_source VINP 1k
VINN vinn_source 0 0.5
RINN vinn_source VINN 1k
VT0 T0 0 {dvdd}
VT1 T1 0 {dvdd}
VT2 T2 0 {dvdd}
VT3 T3 0 {dvdd}
VT4 T4 0 {dvdd}
VT5 T5 0 {dvdd}
VT6 T6 0 {dvdd}
VTB0 TB0 0 0
VTB1 TB1 0 0
VTB2 TB2 0 0
VTB3 TB3 0 0
VTB4 TB4 0 0
VTB5 TB5 0 0
VTB6 TB6 0 0
VV2 V2 0 {dvdd}
VV2B V2B 0 0

* 14 clocks, then CLK stays low from 1.35 us, so P2 is held
VCLK clk_source 0 pwl(0 0 1n {dvdd} 50n {dvdd} 51n 0 100n 0 101n {dvdd}
+ 150n {dvdd} 151n 0 200n 0 201n {dvdd} 250n {dvdd} 251n 0
+ 300n 0 301n {dvdd} 350n {dvdd} 351n 0 400n 0 401n {dvdd}
+ 450n {dvdd} 451n 0 500n 0 501n {dvdd} 550n {dvdd} 551n 0
+ 600n 0 601n {dvdd} 650n {dvdd} 651n 0 700n 0 701n {dvdd}
+ 750n {dvdd} 751n 0 800n 0 801n {dvdd} 850n {dvdd} 851n 0
+ 900n 0 901n {dvdd} 950n {dvdd} 951n 0 1000n 0 1001n {dvdd}
+ 1050n {dvdd} 1051n 0 1100n 0 1101n {dvdd} 1150n {dvdd} 1151n 0
+ 1200n 0 1201n {dvdd} 1250n {dvdd} 1251n 0 1300n 0 1301n {dvdd}
+ 1350n {dvdd} 1351n 0 1400n 0)
RCLK clk_source CLK 50
VPD pd_source 0 pwl(0 {dvdd} 50n {dvdd} 51n 0)
RPD pd_source PD 50
VRST rsti_source 0 pwl(0 {dvdd} 320n {dvdd} 321n 0)
RRST rsti_source RSTI 50

.control
save v(U1P) v(U1N)
tran 2n 15.4u 0 20n
let u1 = v(U1P) - v(U1N)
let w = 2*3.14159265358979*300e3
let period = 1/300e3

* amplitude at 300 kHz over the second period of each tone, linear drift removed
let a0 = 2u + period
let a1 = 2u + 2*period
meas tran ua find u1 at=$&a0
meas tran ub find u1 at=$&a1
let ud = u1 - ua - (ub - ua)*(time - a0)/(a1 - a0)
let us = ud*sin(w*time)
let uc = ud*cos(w*time)
meas tran is integ us from=$&a0 to=$&a1
meas tran ic integ uc from=$&a0 to=$&a1
let asupply = 2*sqrt(is^2 + ic^2)/period

let b0 = 2u + 3*period
let b1 = 2u + 4*period
meas tran ra find u1 at=$&b0
meas tran rb find u1 at=$&b1
let rd = u1 - ra - (rb - ra)*(time - b0)/(b1 - b0)
let rs = rd*sin(w*time)
let rc = rd*cos(w*time)
meas tran js integ rs from=$&b0 to=$&b1
meas tran jc integ rc from=$&b0 to=$&b1
let areference = 2*sqrt(js^2 + jc^2)/period

* both tones are 10 mV, so the input-referred rejection is the ratio of the output tones
let psrr = 20*log10(areference/asupply)
let gain_ref = areference/10m
echo "psrr_db = $&psrr"
echo "ref_gain = $&gain_ref"
.endc
.end
