ota_gain: DC gain of OTA1 and OTA2 at the output extremes

* supplies and bias
VAVDD AVDD 0 {vdd}
VPD PDS 0 0
RPD PDS PD 50
XBIAS PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD 0 bias
VVCM VCMS 0 0.9
RVCM VCMS VCM 50

* phases held in P2, reset off
VP1 P1 0 0
VP1B P1B 0 {dvdd}
VP2 P2 0 {dvdd}
VP2B P2B 0 0
VRST RST 0 0
VRSTB RSTB 0 {dvdd}

* OTA1 in unity differential feedback, the series sources setting the output and injecting the test signal
XOTA INP INN OUTP OUTN VCMFB VBN VBNC VBP VBPC AVDD 0 ota
VFBN INP OUTN dc 0 ac 0.5
VFBP INN OUTP dc 0 ac 0.5 180
XCMFB OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB VCMFB AVDD 0 cmfb

* OTA2, the same cell on its own bias lines, in the same feedback beside it
XOTA2 INP2 INN2 OUTP2 OUTN2 VCMFB2 VBN2 VBNC2 VBP2 VBPC2 AVDD 0 ota
VFBN2 INP2 OUTN2 dc 0 ac 0.5
VFBP2 INN2 OUTP2 dc 0 ac 0.5 180
XCMFB2 OUTP2 OUTN2 VCM VBCM2 P1 P1B P2 P2B RST RSTB VCMFB2 AVDD 0 cmfb

* The switched-capacitor feedback holds its charge in P2, which DC analysis cannot see.
* This path stands for that charge (VCMFB - VBCM = Vocm - VCM). The differential gain does not use it.
BCMDC CMDC 0 V = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
LCMDC CMDC VCMFB 1G
BCMDC2 CMDC2 0 V = v(VBCM2) + 0.5*(v(OUTP2) + v(OUTN2)) - v(VCM)
LCMDC2 CMDC2 VCMFB2 1G

.control
set num_threads=1
save v(OUTP) v(OUTN) v(INP) v(INN) v(OUTP2) v(OUTN2) v(INP2) v(INN2)

* Both start out of range, and fcheck stays negative where the AC run fails, so a sweep point
* that fails to simulate leaves nothing printed. Both amplifiers take the same outputs in each run.
let gmin_db = 1000
let gain_mid_db = 1000
let gmin2_db = 1000
let gain2_mid_db = 1000
foreach vod 0.6 -0.6 0
  let half = $vod / 2
  let mhalf = -half
  alter VFBN dc = half
  alter VFBP dc = mhalf
  alter VFBN2 dc = half
  alter VFBP2 dc = mhalf
  destroy all
  op
  let odm = v(OUTP) - v(OUTN)
  let odm2 = v(OUTP2) - v(OUTN2)
  let fcheck = -1
  ac lin 1 1 1
  let fcheck = vecmax(real(frequency))
  if fcheck > 0
    let adb = db(mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN))))
    let adb2 = db(mag((v(OUTP2) - v(OUTN2)) / (v(INP2) - v(INN2))))
    echo "OTA1 output $&op1.odm V differential: $&adb dB"
    echo "OTA2 output $&op1.odm2 V differential: $&adb2 dB"
    if abs($vod) > 0.1
      if adb < gmin_db
        let gmin_db = adb
      end
      if adb2 < gmin2_db
        let gmin2_db = adb2
      end
    else
      let gain_mid_db = adb
      let gain2_mid_db = adb2
    end
  end
end
if gmin_db < 999
  if gain_mid_db < 999
    let gain_db = gmin_db
    let mu = 10 ^ (-gain_db / 20)
    echo "gain_db = $&gain_db"
    echo "gain_mid_db = $&gain_mid_db"
    echo "mu = $&mu"
  end
end
if gmin2_db < 999
  if gain2_mid_db < 999
    let gain2_db = gmin2_db
    let mu2 = 10 ^ (-gain2_db / 20)
    echo "gain2_db = $&gain2_db"
    echo "gain2_mid_db = $&gain2_mid_db"
    echo "mu2 = $&mu2"
  end
end
.endc
.end
