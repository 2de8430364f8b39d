settle: first integrator, largest step of normal conversion
.include integ1_fixture.spice
.include ../cells/integ2.spice
.include ../cells/flash.spice

* The error is a few hundred microvolts of a 0.46 V step, so the tolerances are tight.
.options reltol=1e-4

* supplies and references
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0
VREFP refp_source 0 1.3
RREFP refp_source REFP 50
VREFN refn_source 0 0.5
RREFN refn_source REFN 50

* x = 3/7 against the code k = 3 (v1 = -1/7): a step of 4/7 FS, the largest of normal conversion
VINP vinp_source 0 {0.9 + 0.4*3/7}
RINP vinp_source VINP 1k
VINN vinn_source 0 {0.9 - 0.4*3/7}
RINN vinn_source VINN 1k

* code k = 3
VT0 T0 0 {dvdd}
VT1 T1 0 {dvdd}
VT2 T2 0 {dvdd}
VT3 T3 0 0
VT4 T4 0 0
VT5 T5 0 0
VT6 T6 0 0
VTB0 TB0 0 0
VTB1 TB1 0 0
VTB2 TB2 0 0
VTB3 TB3 0 {dvdd}
VTB4 TB4 0 {dvdd}
VTB5 TB5 0 {dvdd}
VTB6 TB6 0 {dvdd}
VV2 V2 0 {dvdd}
VV2B V2B 0 0

* A 1 us clock: RSTI falls at 0.1 us, the comparators are enabled at 0.5 us, the integrators are
* released at 1.5 us and the integration phase that follows lasts about 0.5 us, so the output at
* 40 ns into it is compared with its settled value at the end.
VCLK clk_source 0 pulse(0 {dvdd} 0 1n 1n 499n 1u)
RCLK clk_source CLK 50
VPD pd_source 0 pwl(0 {dvdd} 50n {dvdd} 51n 0)
RPD pd_source PD 50
VRST rsti_source 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)
RRST rsti_source RSTI 50

.control
save v(U1P) v(U1N) v(P2) v(RST) v(DVDD)
tran 0.1n 2.05u 0 0.2n
let u1 = v(U1P) - v(U1N)
let half = 0.5*v(DVDD)[0]
meas tran t_rst when v(RST)=$&half fall=1
meas tran t_p2 when v(P2)=$&half rise=1 from=$&t_rst
meas tran t_end when v(P2)=$&half fall=1 from=$&t_p2
let t_40 = t_p2 + 40n
let t_settled = t_end - 5n
meas tran u_40 find u1 at=$&t_40
meas tran u_end find u1 at=$&t_settled
let step = u_end
let err = 100*abs(u_40 - u_end)/(0.5*0.8)
let step_fs = u_end/(0.5*0.8)
echo "err_pct = $&err"
echo "step_fs = $&step_fs"
.endc
.end
