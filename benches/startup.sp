startup: bias current after each power-down release and after a supply dip

* supplies: both dip to 0.3 V for 2 us at 10 us, PD low
VAVDD AVDD 0 PWL(0 {vdd} 10u {vdd} 10.02u 0.3 12.02u 0.3 12.04u {vdd})
VDVDD DVDD 0 PWL(0 {dvdd} 10u {dvdd} 10.02u 0.3 12.02u 0.3 12.04u {dvdd})

* power-down: released at 0.53 us, asserted again at 4.53 us for 1 us, released at 5.53 us
VPD PDS 0 PWL(0 {dvdd} 0.53u {dvdd} 0.531u 0 4.53u 0 4.531u {dvdd} 5.53u {dvdd} 5.531u 0)
RPD PDS PD 50

* bias, its supply current measured on its own pin
VIB AVDD AVDDB 0
XBIAS PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDDB 0 bias

* common mode from the ladder midpoint, decoupled
VVCM VCMS 0 0.9
RVCM VCMS VCM 20k
XCVCM VCM 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* phases, 10 MHz: P1 in the clock's high half, P2 in the low half, 2.5 ns gaps
* These bench pulses keep their full swing through the supply dip.
VP1 P1 0 PULSE(0 {dvdd} 2.5n 1n 1n 44n 100n)
VP1B P1B 0 PULSE({dvdd} 0 2.5n 1n 1n 44n 100n)
VP2 P2 0 PULSE(0 {dvdd} 52.5n 1n 1n 44n 100n)
VP2B P2B 0 PULSE({dvdd} 0 52.5n 1n 1n 44n 100n)

* reset: PD and 20 clocks after each release
VRST RST 0 PWL(0 {dvdd} 2.53u {dvdd} 2.531u 0 4.53u 0 4.531u {dvdd} 7.53u {dvdd} 7.531u 0)
VRSTB RSTB 0 PWL(0 0 2.53u 0 2.531u {dvdd} 4.53u {dvdd} 4.531u 0 7.53u 0 7.531u {dvdd})

* the two amplifiers, OTA1 and OTA2 each on its own bias lines, each a unity-gain buffer with its
* CMFB and a load
XOTA1 OUTN1 OUTP1 OUTP1 OUTN1 VCMFB1 VBN VBNC VBP VBPC AVDD 0 ota
XCMFB1 OUTP1 OUTN1 VCM VBCM P1 P1B P2 P2B RST RSTB VCMFB1 AVDD 0 cmfb
XCLP1 OUTP1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCLN1 OUTN1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XOTA2 OUTN2 OUTP2 OUTP2 OUTN2 VCMFB2 VBN2 VBNC2 VBP2 VBPC2 AVDD 0 ota
XCMFB2 OUTP2 OUTN2 VCM VBCM2 P1 P1B P2 P2B RST RSTB VCMFB2 AVDD 0 cmfb
XCLP2 OUTP2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCLN2 OUTN2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.control
set num_threads=1
save i(VIB) i(VAVDD)
tran 1n 16u 0 2n
let ib = i(VIB)

* Each window: the final value is the mean of its last 0.3 us, and the figure is the
* last time the current is outside 2 % of it, counted from the window's start.
let settle_us = 0
let ok = 1
let starts = vector(3)
let ends = vector(3)
let starts[0] = 0.53e-6
let ends[0] = 4.53e-6
let starts[1] = 5.53e-6
let ends[1] = 10e-6
let starts[2] = 12.04e-6
let ends[2] = 16e-6
let k = 0
while k < 3
  let t0 = starts[k]
  let t1 = ends[k]
  let tf = t1 - 0.3e-6
  let ifin = -1
  meas tran ifin avg ib from = $&tf to = $&t1
  if ifin < 5e-6
    echo "startup: bias off in window $&k, final current $&ifin A"
    let ok = 0
  else
    let inwin = (time gt t0) * (time lt t1)
    let bad = inwin * (abs(ib / ifin - 1) gt 0.02)
    let tlast = vecmax(bad * time)
    let span = (tlast - t0) * 1e6
    if span < 0
      let span = 0
    end
    if k < 2
      if span > settle_us
        let settle_us = span
      end
      echo "release $&k: $&span us to 2 %, final $&ifin A"
    else
      let dip_us = span
    end
  end
  let k = k + 1
end
* analog supply current in the second power-down, bias and both amplifiers
let ipd = -1
meas tran ipd avg i(VAVDD) from = 5.2u to = 5.5u
if ipd > -1
  let ipd_ua = -ipd * 1e6
  echo "ipd_ua = $&ipd_ua"
end
if ok > 0
  echo "settle_us = $&settle_us"
  echo "dip_us = $&dip_us"
  let ibias_ua = ifin * 1e6
  echo "ibias_ua = $&ibias_ua"
end
.endc
.end
