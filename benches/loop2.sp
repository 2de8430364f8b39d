loop2: second-integrator OTA and CMFB loops in the integration phase
.include ../cells/integ2.spice

* supplies, references and bias
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VPD PDS 0 0
RPD PDS PD 50
XBIAS PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD 0 bias
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50
VVCM VCMS 0 0.9
RVCM VCMS VCM 50

* phases held in P2, reset off
VP1 P1 0 0
VP1B P1B 0 {dvdd}
VP2 P2 0 {dvdd}
VP2B P2B 0 0
VRST RST 0 0
VRSTB RSTB 0 {dvdd}

* the second integrator's arrays: Cs2a bottom plates on VCM, Cd2 at code 4 and Cf2 at v2 = +1
* on REFP or REFN; PH, NH and the F.H lines are active low, the others active high.
VP1D P1D 0 0
VP1DB P1DB 0 {dvdd}
VP2D P2D 0 {dvdd}
VP2DB P2DB 0 0
VHON HON 0 0
VHOFF HOFF 0 {dvdd}
VLON LON 0 {dvdd}
VLOFF LOFF 0 0
XARRAY VCM VCM REFP REFN VCM OUTP OUTN SUMP SUMN P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB
+ HON HON HON HON HOFF HOFF HOFF LOFF LOFF LOFF LOFF LON LON LON
+ HOFF HOFF HOFF HOFF HON HON HON LON LON LON LON LOFF LOFF LOFF
+ HON LOFF HOFF LON AVDD 0 integ2_array

* DC path across each Ci for the operating point
LCIP OUTP SUMN 1G
LCIN OUTN SUMP 1G

* OTA2 on its own bias lines, both loops broken at its pins by series voltage and shunt current injection
XOTA INP INN OUTP OUTN VCMFBO VBN2 VBNC2 VBP2 VBPC2 AVDD 0 ota
VZP INP SUMP dc 0 ac 0
VZN INN SUMN dc 0 ac 0
IZP 0 INP dc 0 ac 0
IZN 0 INN dc 0 ac 0
XCMFB OUTP OUTN VCM VBCM2 P1 P1B P2 P2B RST RSTB VCMFBC AVDD 0 cmfb
VZC VCMFBO VCMFBC dc 0 ac 0
IZC 0 VCMFBO dc 0 ac 0

* The CMFB capacitors hold their charge in P2, which DC analysis cannot see.
* This path, open at the analysis frequencies, stands for that charge: VCMFB - VBCM = Vocm - VCM.
BCMDC CMDC 0 V = v(VBCM2) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
LCMDC CMDC VCMFBC 1G

* next stage: one comparator in precharge
XSA OUTP OUTN VCM VCM 0 Q QB DN RD AVDD 0 strongarm

.control
set num_threads=1
save v(OUTP) v(OUTN) v(VCM) v(INP) v(INN) v(SUMP) v(SUMN) v(VCMFBC) v(VCMFBO) i(VZP) i(VZN) i(VZC)
op
let ocm_mv = 1000 * abs(0.5 * (v(OUTP) + v(OUTN)) - v(VCM))
echo "ocm_mv = $&ocm_mv"

* differential loop
alter VZP ac = 0.5
alter VZN ac = -0.5
ac dec 40 1k 10G
let tv = -(v(SUMP) - v(SUMN)) / (v(INP) - v(INN))
let aota = (v(OUTP) - v(OUTN)) / (v(INP) - v(INN))
alter VZP ac = 0
alter VZN ac = 0
alter IZP ac = 0.5
alter IZN ac = -0.5
ac dec 40 1k 10G
let isrc = i(VZP) - i(VZN)
let ti = isrc / (1 - isrc)
* Middlebrook's combination of the two injections gives the loop gain with both loadings kept.
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(ac1.aota)
let fc = -1
meas ac fc when tdb = 0 fall = 1
let fu = -1
meas ac fu when adb = 0 fall = 1
if fc > 0
  meas ac phc find tph at = fc
  let dm_pm_deg = 180 + phc
  let dm_fc_mhz = fc / 1e6
  echo "dm_pm_deg = $&dm_pm_deg"
  echo "dm_fc_mhz = $&dm_fc_mhz"
end
if fu > 0
  let ugf_mhz = fu / 1e6
  echo "ugf_mhz = $&ugf_mhz"
end
meas ac dm_t0_db find tdb at = 1e3
alter IZP ac = 0
alter IZN ac = 0

* common-mode loop
alter VZC ac = 1
ac dec 40 1k 10G
let tvc = -v(VCMFBC) / v(VCMFBO)
alter VZC ac = 0
alter IZC ac = 1
ac dec 40 1k 10G
let ic = i(VZC)
let tic = ic / (1 - ic)
let tc = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
let fcc = -1
meas ac fcc when tcdb = 0 fall = 1
if fcc > 0
  meas ac phcc find tcph at = fcc
  let cm_pm_deg = 180 + phcc
  let cm_fc_mhz = fcc / 1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_fc_mhz = $&cm_fc_mhz"
end
meas ac cm_t0_db find tcdb at = 1e3
.endc
.end
