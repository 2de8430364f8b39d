pd: whole macro in power-down with the clock running, current of every pin
.include ../cells/integ2.spice
.include ../cells/flash.spice
.include scarp_cancel_cosim.spice
.include ../build/xschem/scarp.spice
.param dcin=0.5 release=1 wake=0 amp=0 fin=1e5 phase=0
.include sources.spice

Xdut AVDD AVSS DVDD DVSS VINP VINN REFP REFN CLK PD Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID
+ T0 T1 T2 T3 T4 T5 T6 V2 scarp

.option klu
.control
set num_threads=1
save i(VAVDD) i(VDVDD) i(VREFP) i(VREFN) i(VINP) i(VINN)
tran 1n 6u 0 2n

* means over 20 whole clocks from 4 us
* The logic stops the phases only after the operating point, and the floating arrays then settle
* with a time constant of about 0.4 us: from 1 us the REFN figure still read 20 to 50 nA of it.
* Supply figures are signed, drawn from the pin. Reference and input figures are magnitudes,
* because a pin that the macro drives back into its source is no quieter than one that draws.
meas tran ia avg i(VAVDD) from=4u to=6u
meas tran id avg i(VDVDD) from=4u to=6u
meas tran ip avg i(VREFP) from=4u to=6u
meas tran irn avg i(VREFN) from=4u to=6u
meas tran iip avg i(VINP) from=4u to=6u
meas tran iin avg i(VINN) from=4u to=6u
let iavdd = -ia*1e6
let idvdd = -id*1e6
let irefp = abs(ip)*1e6
let irefn = abs(irn)*1e6
let ivinp = abs(iip)*1e6
let ivinn = abs(iin)*1e6
echo "iavdd_ua = $&iavdd"
echo "idvdd_ua = $&idvdd"
echo "irefp_ua = $&irefp"
echo "irefn_ua = $&irefn"
echo "ivinp_ua = $&ivinp"
echo "ivinn_ua = $&ivinn"
.endc
.end
