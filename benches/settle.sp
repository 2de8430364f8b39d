settle: first integrator, largest step of normal conversion
.include integ1_fixture.spice
.include ../cells/integ2.spice
.include ../cells/flash.spice

* The error is a few hundred microvolts of a 0.46 V step, so the tolerances are tight.
.options reltol=1e-4
.options klu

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

* PD low from the start: the operating point has the bias running and VCM settled, for which the
* deck of commit 3728865 released PD at 50 ns and waited 1.5 us on a 1 us clock (VCM comes 180 ns
* after a release, from the ladder midpoint's 20 kohm and the 40 kohm filter into 3 pF). RSTI falls
* at 20 ns while CLK is high, the comparators are enabled at the falling edge of 50 ns, and the
* integrators are released at that of 600 ns. The sampling phase before the release keeps its
* 0.5 us: in reset, OTA1's output common mode comes back from the switch to P1 in about 100 ns
* (U1P read through that phase, this deck at tt), and with a 50 ns sampling phase the step at tt
* read 0.4 % larger (step_fs 0.56019 against 0.55784). The integration phase that follows lasts
* about 0.5 us, so the output at 40 ns into it is compared with its settled value at the end.
* signoff sim signoff/scarp.toml settle --corner tt --samples 0: 0.030375 % FS, step_fs 0.55777,
* 84 s of CPU with this deck; 0.030225 % FS, step_fs 0.55784, 175 s at commit 3728865, whose
* run.sp with .options klu added read the same in 144 s.
* Steps of at most 0.5 ns, at reltol 1e-4: the error read 0.02665 / 0.0183 / 0.032325 % FS at
* tt / ss_cold / ff_hot (commit e6bbae9) against 0.026675 / 0.0185 / 0.03235 with at most 0.2 ns
* (commit c8e36d2, the same cells), in 48 to 55 s of CPU against 96 to 100 s, and 0.0185 at
* ss_cold with reltol 1e-5 and 0.05 ns
* (signoff sim ... settle --corner C --samples 0, beside seven other simulations); at most 1 ns
* read 0.026775 / 0.01785 / 0.032275 in 36 to 47 s, 3.5 % low at ss_cold.
VCLK clk_source 0 pwl(0 {dvdd} 50n {dvdd} 51n 0 100n 0 101n {dvdd} 600n {dvdd} 601n 0
+ 1100n 0 1101n {dvdd})
RCLK clk_source CLK 50
VPD pd_source 0 0
RPD pd_source PD 50
VRST rsti_source 0 pwl(0 {dvdd} 20n {dvdd} 21n 0)
RRST rsti_source RSTI 50

.control
save v(U1P) v(U1N) v(P2) v(RST) v(DVDD)
tran 0.1n 1.15u 0 0.5n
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
