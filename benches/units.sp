units: first-integrator DAC units, charge of each unit against the mean of the seven
.include ../cells/integ1_array.spice

* Each unit's control goes from REFN to REFP in the integration phase, one unit at a time, with the
* summing nodes held at VCM. Q_k is the differential charge of unit k: what its positive-side
* plate sends into the SUMN holder less what its negative-side plate sends into the SUMP holder,
* (Cp_k + Cn_k) * VREF. The errors (Q_k - mean)/mean must resolve a MIM mismatch of about 0.1 %.
* unit_ff is mean(Q_k) / (2 * VREF) at the pins, the mean of (Cp_k + Cn_k)/2: the per-side unit
* of the charge equation Ci1 * du = Cs1 * VREF * (x - v1), Cs1 = 7 units.
*
* The charge is read by integrating the holding sources' current inside the simulator: two
* current-controlled current sources copy i(VHN) - i(VHP) into an ideal 1 pF meter capacitor. At
* every time step the meter and the units' capacitors are integrated with the same formula from
* the same currents, so the meter's reading equals the units' charge change however the step and
* the integration order were chosen, and once the plates have settled it depends only on the
* operating points before and after the step. A capacitor-to-capacitor transfer would move the
* summing nodes by the transferred charge, and integrating the saved current after the run (meas
* integ, trapezoidal over the saved points) is wrong on the first-order steps that ngspice takes
* after every breakpoint.
*
* Every unit also goes back from REFP to REFN later, between the same two plate voltages: the
* two charges must agree, and the meter must have stopped moving before each next step, or no
* figure is printed.

* tolerances: the bottom plates settle on 0.8 V steps to a part in 1e6 or better
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

* supplies and references through the pin impedances
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50

* input at the common mode through the bench's 1 kohm; the input switches stay open
VINP VINPS 0 0.9
RINP VINPS VINP 1k
VINN VINNS 0 0.9
RINN VINNS VINN 1k

* integration phase held: top plates on the summing nodes, input and P1 switches open, reset off
VP1 P1 0 0
VP1B P1B 0 {dvdd}
VP1D P1D 0 0
VP1DB P1DB 0 {dvdd}
VP2 P2 0 {dvdd}
VP2B P2B 0 0
VP2D P2D 0 {dvdd}
VP2DB P2DB 0 0
VRST RST 0 0
VRSTB RSTB 0 {dvdd}

* summing nodes, outputs and VCM held at 0.9 V; VHN and VHP are the holders whose charge is read
VVCM VCM 0 0.9
VHN SUMN 0 0.9
VHP SUMP 0 0.9
VON OUTP 0 0.9
VOP OUTN 0 0.9

* charge meter, 1 V per pC of differential charge; held at zero for the operating point
FMN 0 QM VHN 1
FMP QM 0 VHP 1
CM QM 0 1p
RM QM 0 1e18
.ic v(QM)=0

* DAC controls from the bench, 50 ohm and 1 ns edges, break before make by 3 ns
* PH and NH are active low (PMOS to REFP), PL and NL active high (NMOS to REFN). At the start every
* unit has its positive plate on REFN and its negative plate on REFP. Unit k goes to the other
* reference at tu = (k + 1) * 40 ns and back at td = (k + 8) * 40 ns. The top plates settle through
* the integration-phase gates with about 1.7 ns at ss_cold, so 36 ns after the make leave
* about 1e-9.
.param ts=40n tg=3n
.param tu0={1*ts} tu1={2*ts} tu2={3*ts} tu3={4*ts} tu4={5*ts} tu5={6*ts} tu6={7*ts}
.param td0={8*ts} td1={9*ts} td2={10*ts} td3={11*ts} td4={12*ts} td5={13*ts} td6={14*ts}

VPL0 PL0S 0 pulse({dvdd} 0 {tu0} 1n 1n {td0 + tg - tu0 - 1n} 1)
VNH0 NH0S 0 pulse(0 {dvdd} {tu0} 1n 1n {td0 + tg - tu0 - 1n} 1)
VPH0 PH0S 0 pulse({dvdd} 0 {tu0 + tg} 1n 1n {td0 - tu0 - tg - 1n} 1)
VNL0 NL0S 0 pulse(0 {dvdd} {tu0 + tg} 1n 1n {td0 - tu0 - tg - 1n} 1)
VPL1 PL1S 0 pulse({dvdd} 0 {tu1} 1n 1n {td1 + tg - tu1 - 1n} 1)
VNH1 NH1S 0 pulse(0 {dvdd} {tu1} 1n 1n {td1 + tg - tu1 - 1n} 1)
VPH1 PH1S 0 pulse({dvdd} 0 {tu1 + tg} 1n 1n {td1 - tu1 - tg - 1n} 1)
VNL1 NL1S 0 pulse(0 {dvdd} {tu1 + tg} 1n 1n {td1 - tu1 - tg - 1n} 1)
VPL2 PL2S 0 pulse({dvdd} 0 {tu2} 1n 1n {td2 + tg - tu2 - 1n} 1)
VNH2 NH2S 0 pulse(0 {dvdd} {tu2} 1n 1n {td2 + tg - tu2 - 1n} 1)
VPH2 PH2S 0 pulse({dvdd} 0 {tu2 + tg} 1n 1n {td2 - tu2 - tg - 1n} 1)
VNL2 NL2S 0 pulse(0 {dvdd} {tu2 + tg} 1n 1n {td2 - tu2 - tg - 1n} 1)
VPL3 PL3S 0 pulse({dvdd} 0 {tu3} 1n 1n {td3 + tg - tu3 - 1n} 1)
VNH3 NH3S 0 pulse(0 {dvdd} {tu3} 1n 1n {td3 + tg - tu3 - 1n} 1)
VPH3 PH3S 0 pulse({dvdd} 0 {tu3 + tg} 1n 1n {td3 - tu3 - tg - 1n} 1)
VNL3 NL3S 0 pulse(0 {dvdd} {tu3 + tg} 1n 1n {td3 - tu3 - tg - 1n} 1)
VPL4 PL4S 0 pulse({dvdd} 0 {tu4} 1n 1n {td4 + tg - tu4 - 1n} 1)
VNH4 NH4S 0 pulse(0 {dvdd} {tu4} 1n 1n {td4 + tg - tu4 - 1n} 1)
VPH4 PH4S 0 pulse({dvdd} 0 {tu4 + tg} 1n 1n {td4 - tu4 - tg - 1n} 1)
VNL4 NL4S 0 pulse(0 {dvdd} {tu4 + tg} 1n 1n {td4 - tu4 - tg - 1n} 1)
VPL5 PL5S 0 pulse({dvdd} 0 {tu5} 1n 1n {td5 + tg - tu5 - 1n} 1)
VNH5 NH5S 0 pulse(0 {dvdd} {tu5} 1n 1n {td5 + tg - tu5 - 1n} 1)
VPH5 PH5S 0 pulse({dvdd} 0 {tu5 + tg} 1n 1n {td5 - tu5 - tg - 1n} 1)
VNL5 NL5S 0 pulse(0 {dvdd} {tu5 + tg} 1n 1n {td5 - tu5 - tg - 1n} 1)
VPL6 PL6S 0 pulse({dvdd} 0 {tu6} 1n 1n {td6 + tg - tu6 - 1n} 1)
VNH6 NH6S 0 pulse(0 {dvdd} {tu6} 1n 1n {td6 + tg - tu6 - 1n} 1)
VPH6 PH6S 0 pulse({dvdd} 0 {tu6 + tg} 1n 1n {td6 - tu6 - tg - 1n} 1)
VNL6 NL6S 0 pulse(0 {dvdd} {tu6 + tg} 1n 1n {td6 - tu6 - tg - 1n} 1)
RPH0 PH0S PH0 50
RPL0 PL0S PL0 50
RNH0 NH0S NH0 50
RNL0 NL0S NL0 50
RPH1 PH1S PH1 50
RPL1 PL1S PL1 50
RNH1 NH1S NH1 50
RNL1 NL1S NL1 50
RPH2 PH2S PH2 50
RPL2 PL2S PL2 50
RNH2 NH2S NH2 50
RNL2 NL2S NL2 50
RPH3 PH3S PH3 50
RPL3 PL3S PL3 50
RNH3 NH3S NH3 50
RNL3 NL3S NL3 50
RPH4 PH4S PH4 50
RPL4 PL4S PL4 50
RNH4 NH4S NH4 50
RNL4 NL4S NL4 50
RPH5 PH5S PH5 50
RPL5 PL5S PL5 50
RNH5 NH5S NH5 50
RNL5 NL5S NL5 50
RPH6 PH6S PH6 50
RPL6 PL6S PL6 50
RNH6 NH6S NH6 50
RNL6 NL6S NL6 50

XARRAY VINP VINN REFP REFN VCM OUTP OUTN SUMP SUMN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6
+ AVDD 0 integ1_array

.control
save v(QM) v(REFP) v(REFN)
tran 0.1n 640n 0 0.5n

* readings: every step k at t = (k + 1) * 40 ns, up for k = 0..6 and down for k = 7..13; each
* charge is the meter's change from just before its step to just before the next one, less the
* drift that the quiet windows before the first step and after the last one show. A reading is
* the mean of the saved points in a 2 ns window, taken from the vectors themselves: meas passes
* its result on with seven digits, which quantised a 0.5 V meter to a few parts in 1e6 of a step.
let nstep = 14
let q = vector(14)
let late = vector(14)
let qa = 0
let qb = 0
let qc = 0
let tr = 0
let i = 0
let win = (time ge 2n) and (time le 4n)
let d0a = mean(win * v(QM)) / mean(win)
let win = (time ge 37n) and (time le 39n)
let d0b = mean(win * v(QM)) / mean(win)
let win = (time ge 602n) and (time le 604n)
let d1a = mean(win * v(QM)) / mean(win)
let win = (time ge 637n) and (time le 639n)
let d1b = mean(win * v(QM)) / mean(win)
let drift = ((d0b - d0a) + (d1b - d1a)) / 2
while i < nstep
  let tr = 40n * (i + 1) - 1n
  let win = (time ge tr - 2n) and (time le tr)
  let qa = mean(win * v(QM)) / mean(win)
  let tr = 40n * (i + 2) - 6n
  let win = (time ge tr - 2n) and (time le tr)
  let qc = mean(win * v(QM)) / mean(win)
  let tr = 40n * (i + 2) - 1n
  let win = (time ge tr - 2n) and (time le tr)
  let qb = mean(win * v(QM)) / mean(win)
  let q[i] = (qb - qa - drift * 40 / 35) * 1e-12
  let late[i] = qb - qc
  let i = i + 1
end

* up-step charges, their mean, and the checks
let qup = vector(7)
let qdn = vector(7)
let i = 0
while i < 7
  let qup[i] = q[i]
  let qdn[i] = -q[i + 7]
  let i = i + 1
end
let qmean = mean(qup)
let err = (qup - qmean) / qmean
let updown = vecmax(abs(qup - qdn)) / qmean
let moving = vecmax(abs(late)) * 1e-12 / qmean
let worst = vecmax(abs(err))
meas tran vp find v(REFP) at=600n
meas tran vn find v(REFN) at=600n
let vref = vp - vn
let unit = qmean / (2 * vref) * 1e15
let dev = drift * 1e-12 / qmean
echo "updown_rel = $&updown"
echo "moving_rel = $&moving"
echo "drift_rel = $&dev"

* valid only when down matches up to 1e-5, the meter moved less than 1e-6 of a unit charge in the
* last 5 ns of every step, and no unit is off by more than 5 %
if updown < 1e-5
  if moving < 1e-6
    if worst < 0.05
      foreach k 0 1 2 3 4 5 6
        let n = err[$k]
        echo "unit{$k}_err = $&n"
      end
      echo "unit_ff = $&unit"
    end
  end
end
.endc
.end
