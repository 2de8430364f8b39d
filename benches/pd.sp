pd: whole macro in power-down with the clock running
.include ../cells/integ2.spice
.include ../cells/flash.spice
.include scarp_cancel_cosim.spice
.include ../build/xschem/scarp.spice
.param dcin=0.5 release=1 wake=0
.include sources.spice

Xdut AVDD AVSS DVDD DVSS VINP VINN REFP REFN CLK PD Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID
+ T0 T1 T2 T3 T4 T5 T6 V2 scarp

.option klu
.control
save i(VAVDD) i(VDVDD) i(VREFP) i(VREFN)
tran 1n 3u 0 2n
meas tran ia avg i(VAVDD) from=1u to=3u
meas tran id avg i(VDVDD) from=1u to=3u
meas tran ip avg i(VREFP) from=1u to=3u
let iavdd = -ia*1e6
let idvdd = -id*1e6
let irefp = -ip*1e6
echo "iavdd_ua = $&iavdd"
echo "idvdd_ua = $&idvdd"
echo "irefp_ua = $&irefp"
.endc
.end
