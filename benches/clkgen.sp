clkgen timing
Vd dvdd 0 {dvdd}
Vclks clks 0 pulse(0 {dvdd} 20n 1n 1n 49n 100n)
Rclk clks CLK 50

* RSTI falls just after a rising CLK edge, as the logic's flop releases it
Vrst rsti 0 pwl(0 {dvdd} 321n {dvdd} 321.2n 0)
* the comparators' flags stand decided: the gap here is the delay alone
Vrdy rdy 0 {vdd}
Vrdyb rdyb 0 0
Vrd2 rd2 0 {vdd}
Vdn2 dn2 0 0
Xg CLK rsti rdy rdyb rd2 dn2 p1 p1b p1d p1db p2 p2b p2d p2db ckc rst rstb dvdd 0 clkgen

* phase loads: switch gates of both integrators and the comparators (estimate); on P1, P2 and
* their complements the extracted integ1 alone has 65 to 68 fF of wiring besides its gates
Cp1 p1 0 130f
Cp1b p1b 0 130f
Cp1d p1d 0 120f
Cp1db p1db 0 120f
Cp2 p2 0 130f
Cp2b p2b 0 130f
Cp2d p2d 0 20f
Cp2db p2db 0 20f
Cckc ckc 0 60f
Crst rst 0 60f
Crstb rstb 0 60f

.control
set num_threads=1
tran 20p 900n
let half = 0.5*v(dvdd)[0]

* phases at rest while RSTI is high: P1 and P1D high, P2 and P2D low
meas tran p1d_low min v(p1d) from=50n to=320n
meas tran p2d_high max v(p2d) from=50n to=320n
meas tran p2_high max v(p2) from=50n to=320n
let rest_ok = (p1d_low gt 0.9*v(dvdd)[0]) * (p2d_high lt 0.1*v(dvdd)[0]) * (p2_high lt 0.1*v(dvdd)[0])
echo "phases_at_rest = $&rest_ok"

* one clock, the fifth after release (CLK rises at 720 ns)
meas tran tclk when v(CLK)=$&half rise=1 td=700n
meas tran tp2f when v(p2)=$&half fall=1 td=715n
meas tran tp2df when v(p2d)=$&half fall=1 td=715n
meas tran tp1f when v(p1)=$&half fall=1 td=715n
meas tran tp1dr when v(p1d)=$&half rise=1 td=715n
meas tran tp1df when v(p1d)=$&half fall=1 td=715n
meas tran tp2r when v(p2)=$&half rise=1 td=715n
let gap_ns = (tp1dr - tp2f)*1e9
let nov_ns = (tp2r - tp1df)*1e9
let p2wid = (tp2f + 100n - tp2r)*1e9
let p2d_lag = (tp2df - tp2f)*1e9
let p1d_lag = (tp1df - tp1f)*1e9
let p2_ns = (tp2f - tclk)*1e9
echo "gap_ns = $&gap_ns"
echo "nonoverlap_ns = $&nov_ns"
echo "p2width_ns = $&p2wid"
echo "p2d_lag_ns = $&p2d_lag"
echo "p1d_lag_ns = $&p1d_lag"
echo "p2fall_after_clk_ns = $&p2_ns"

* release: first phase edge, comparator clock and integrator reset after RSTI falls
meas tran tp1ff when v(p1)=$&half fall=1 td=321n
meas tran tckc when v(ckc)=$&half rise=1 td=321n
meas tran trst when v(rst)=$&half fall=1 td=321n
let p1_first_ns = tp1ff*1e9
let tck = tckc*1e9
let trst_ns = trst*1e9
echo "p1_first_fall_ns = $&p1_first_ns"
echo "ckc_first_rise_ns = $&tck"
echo "rst_fall_ns = $&trst_ns"
* the integrators are released one CLK period after the comparators' first clock, so the first
* integration uses codes decided after the release, not those held through reset (D4)
let lead_ns = (trst - tckc)*1e9
echo "enable_lead_ns = $&lead_ns"
.endc
.end
