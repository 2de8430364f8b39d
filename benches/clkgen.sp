clkgen timing
Vd dvdd 0 {dvdd}
Vclks clks 0 pulse(0 {dvdd} 20n 1n 1n 49n 100n)
Rclk clks CLK 50
Vrst rsti 0 pwl(0 {dvdd} 302n {dvdd} 303n 0)
Xg CLK rsti p1 p1b p1d p1db p2 p2b p2d p2db ckc rst rstb dvdd 0 clkgen
* phase loads: switch gates of both integrators and the comparators (estimate)
Cp1 p1 0 40f
Cp1b p1b 0 40f
Cp1d p1d 0 120f
Cp1db p1db 0 120f
Cp2 p2 0 40f
Cp2b p2b 0 40f
Cp2d p2d 0 20f
Cp2db p2db 0 20f
Cckc ckc 0 60f
Crst rst 0 60f
Crstb rstb 0 60f
.control
tran 20p 700n
let half = 0.5*v(dvdd)[0]
meas tran tclk when v(CLK)=$&half rise=6
meas tran tp2f when v(p2)=$&half fall=6
meas tran tp2df when v(p2d)=$&half fall=6
meas tran tp1f when v(p1)=$&half fall=6
meas tran tp2dr when v(p2d)=$&half rise=6
meas tran tp1dr when v(p1d)=$&half rise=6
meas tran tckc when v(ckc)=$&half rise=2
meas tran tclkf when v(CLK)=$&half fall=6
meas tran tp1df when v(p1d)=$&half fall=6
meas tran tp2r when v(p2)=$&half rise=6
meas tran tp2r7 when v(p2)=$&half rise=7
meas tran trst when v(rst)=$&half fall=1
let gap_ns = (tp1dr - tp2f)*1e9
let nov_ns = (tp2r - tp1df)*1e9
let p2w_ns = (tp2f - tp2r)*1e9
let p2_ns = (tp2f - tclk)*1e9
echo "gap_ns = $&gap_ns"
echo "nonoverlap_ns = $&nov_ns"
let ckc_ns = (tckc - 400n - 20n - tp2f + tclk + 0)*1e9
let trst_ns = trst*1e9
let p2width = (tp2f - tp2r)*1e9
let p2wid = (tp2f + 100n - tp2r)*1e9
echo "p2width_ns = $&p2wid"
let p2d_lag = (tp2df - tp2f)*1e9
let p1d_lag = (tp1df - tp1f)*1e9
echo "p2d_lag_ns = $&p2d_lag"
echo "p1d_lag_ns = $&p1d_lag"
echo "p2fall_after_clk_ns = $&p2_ns"
echo "rst_fall_ns = $&trst_ns"
let tck = tckc*1e9
echo "ckc_first_rise_ns = $&tck"
.endc
.end
