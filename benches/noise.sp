noise: in-band thermal noise of the first integrator, an estimate from .noise
* ngspice has no periodic noise analysis, so this is an estimate, made the way a switched-capacitor
* integrator's noise is usually estimated, every part referred to the input:
* - sampling phase: kT/C on Cs1 per side, 2kT/Cs1 differential;
* - integration (DAC) phase: kT/C of the reference and top-plate switches on Cs1, once more
*   2kT/Cs1 differential, and the amplifier's noise, from .noise of OTA1 in its integration-phase
*   network (that of the loop1 bench, loads included);
* - each part is a sampled noise whose bandwidth (the switches' RC, and the loop's crossover, 46 MHz
*   at ss_cold in the loop1 bench) is far above fs/2, so it folds into a white spectrum over
*   0..fs/2 and 1/OSR of its power lies in the 312.5 kHz band.
* The charge that the integration phase leaves on Cs1 when it opens is Cs1 times the voltage across
* it, so the .noise output is the differential mean voltage across the seven units of each side
* (BSENSE, a noiseless probe): that voltage's variance is the input-referred variance of a sample.
* noise_dbfs is the in-band thermal noise against a full-scale sine of 0.8 V peak differential
* (0.32 V^2), the sum of
* - ktc_dbfs: 4kT/(Cs1 * OSR), both phases, with T of the run and Cs1 = 7 kit units read at this
*   corner (cs1_ff);
* - ota_dbfs: the thermal part of the OTA devices' share of the .noise;
* - other_dbfs: the rest of the .noise less the arrays' switches: the flash's gate resistors, the
*   CMFB, the bias and the pins.
* The arrays' switches' share of the .noise is printed apart (dacsw_dbfs), as a check of the
* 2kT/Cs1 of the DAC phase that the estimate uses in its place. The OTA's 1/f noise falls in band
* directly and is printed apart too (flicker_dbfs, from fs/1024, the bin of a 1024-clock record,
* to 312.5 kHz); noise_dbfs leaves it out. noise_uv is noise_dbfs as an rms input in uV.
* The network holds 1.8 V devices only (no nfet_g5v0d10v5, whose fully-on thermal noise the kit
* makes negative); the deck still checks that every switch and the OTA devices have positive
* noise and that a poly resistor of the flash makes noise, or it prints no figure. Device names of
* the OTA and of the arrays are spelled out below, as in cells/ota.spice and integ1_array.spice.
.include ../cells/flash.spice
.include ../cells/integ1_array.spice

* supplies, references and bias
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VPD PDS 0 0
RPD PDS PD 50
XBIAS PD VBN VBNC VBP VBPC VBCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 AVDD 0 bias
VREFP REFPS 0 dc 1.3 ac 1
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

* the first integrator's arrays at code 4: input switches open, bottom plates on REFP or REFN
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
+ AVDD 0 integ1_array

* DC path across each Ci for the operating point
LCIP OUTP SUMN 1G
LCIN OUTN SUMP 1G

* amplifier and common-mode loop, closed
XOTA SUMP SUMN OUTP OUTN VCMFB VBN VBNC VBP VBPC AVDD 0 ota
XCMFB OUTP OUTN VCM VBCM P1 P1B P2 P2B RST RSTB VCMFB AVDD 0 cmfb
BCMDC CMDC 0 V = v(VBCM) + 0.5*(v(OUTP) + v(OUTN)) - v(VCM)
LCMDC CMDC VCMFB 1G

* next stage: the flash, comparators in precharge; second-stage sampling switches open
XFLASH OUTP OUTN REFP REFN PD 0 F0 F1 F2 F3 F4 F5 F6 FB0 FB1 FB2 FB3 FB4 FB5 FB6 VCMF FRDY FRDYB AVDD 0 flash
XS2PN OUTP 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2PP OUTP DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2NN OUTN 0 VCM 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2NP OUTN DVDD VCM AVDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* noiseless probe of the charge left on the sampling capacitors
BSENSE NSENSE 0 V = (v(xarray.tpp) - (v(xarray.bp0) + v(xarray.bp1) + v(xarray.bp2)
+ + v(xarray.bp3) + v(xarray.bp4) + v(xarray.bp5) + v(xarray.bp6))/7)
+ - (v(xarray.tpn) - (v(xarray.bn0) + v(xarray.bn1) + v(xarray.bn2) + v(xarray.bn3)
+ + v(xarray.bn4) + v(xarray.bn5) + v(xarray.bn6))/7)

* temperature of the run, and one kit unit of Cs1 driven alone to read its capacitance at this
* corner
BTK TK 0 V = temper + 273.15
XCPRB CPRB 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
VCPRB CPRB 0 dc 0 ac 1

.param osr=16 fs=10e6
.csparam osrv={osr}
.csparam fsv={fs}

.control
op
let tk = v(TK)
set tkv = "$&tk"
ac lin 1 1meg 1meg
let cu = abs(imag(i(VCPRB))) / (2 * pi * 1meg)
set cuv = "$&cu"

* wide band: every thermal source up to the switches' RC
noise v(NSENSE) VREFP dec 20 1k 1T 1
setplot noise2
let bad = 0
let ota2 = 0
let otafl = 0
let arr2 = 0
let x = 0
foreach d xtail xncp xncn xsnkp xsnkn
  let x = onoise_total.m.xota.{$d}.msky130_fd_pr__nfet_01v8
  if x > 0
    let ota2 = ota2 + x^2
  else
    let bad = bad + 1
  end
  let otafl = otafl + onoise_total.m.xota.{$d}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach d xinp xinn
  let x = onoise_total.m.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt
  if x > 0
    let ota2 = ota2 + x^2
  else
    let bad = bad + 1
  end
  let otafl = otafl + onoise_total.m.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt.1overf^2
end
foreach d xsrcp xsrcn xpcp xpcn
  let x = onoise_total.m.xota.{$d}.msky130_fd_pr__pfet_01v8
  if x > 0
    let ota2 = ota2 + x^2
  else
    let bad = bad + 1
  end
  let otafl = otafl + onoise_total.m.xota.{$d}.msky130_fd_pr__pfet_01v8.1overf^2
end
* the arrays' switches: input, REFP, REFN, top-plate and reset gates of both sides
foreach d xip0n xlp0 xip1n xlp1 xip2n xlp2 xip3n xlp3 xip4n xlp4 xip5n xlp5 xip6n xlp6
  let x = onoise_total.m.xarray.{$d}.msky130_fd_pr__nfet_01v8_lvt
  if x > 0
    let arr2 = arr2 + x^2
  else
    let bad = bad + 1
  end
end
foreach d xtp1n xtp2n xrpn xin0n xln0 xin1n xln1 xin2n xln2 xin3n xln3 xin4n xln4 xin5n
  let x = onoise_total.m.xarray.{$d}.msky130_fd_pr__nfet_01v8_lvt
  if x > 0
    let arr2 = arr2 + x^2
  else
    let bad = bad + 1
  end
end
foreach d xln5 xin6n xln6 xtn1n xtn2n xrnn
  let x = onoise_total.m.xarray.{$d}.msky130_fd_pr__nfet_01v8_lvt
  if x > 0
    let arr2 = arr2 + x^2
  else
    let bad = bad + 1
  end
end
foreach d xip0p xhp0 xip1p xhp1 xip2p xhp2 xip3p xhp3 xip4p xhp4 xip5p xhp5 xip6p xhp6
  let x = onoise_total.m.xarray.{$d}.msky130_fd_pr__pfet_01v8_lvt
  if x > 0
    let arr2 = arr2 + x^2
  else
    let bad = bad + 1
  end
end
foreach d xtp1p xtp2p xrpp xin0p xhn0 xin1p xhn1 xin2p xhn2 xin3p xhn3 xin4p xhn4 xin5p
  let x = onoise_total.m.xarray.{$d}.msky130_fd_pr__pfet_01v8_lvt
  if x > 0
    let arr2 = arr2 + x^2
  else
    let bad = bad + 1
  end
end
foreach d xhn5 xin6p xhn6 xtn1p xtn2p xrnp
  let x = onoise_total.m.xarray.{$d}.msky130_fd_pr__pfet_01v8_lvt
  if x > 0
    let arr2 = arr2 + x^2
  else
    let bad = bad + 1
  end
end
let poly = onoise_total_r.xflash.xrsp0.x0.rbody
if poly > 0
else
  let bad = bad + 1
  echo "the flash's poly gate resistor shows no noise"
end
let tot2 = onoise_total^2
* what is left: the flash's gate resistors, the CMFB, the bias and the pins
let oth2 = tot2 - ota2 - arr2
let otath2 = ota2 - otafl
set ota2v = "$&otath2"
set arr2v = "$&arr2"
set oth2v = "$&oth2"
set badv = "$&bad"

* the band itself, for the OTA's 1/f noise
let flo = fsv / 1024
let fhi = fsv / (2 * osrv)
noise v(NSENSE) VREFP dec 20 $&flo $&fhi 1
setplot noise4
let fl2 = 0
foreach d xtail xncp xncn xsnkp xsnkn
  let fl2 = fl2 + onoise_total.m.xota.{$d}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach d xinp xinn
  let fl2 = fl2 + onoise_total.m.xota.{$d}.msky130_fd_pr__nfet_01v8_lvt.1overf^2
end
foreach d xsrcp xsrcn xpcp xpcn
  let fl2 = fl2 + onoise_total.m.xota.{$d}.msky130_fd_pr__pfet_01v8.1overf^2
end

* in-band powers against the full-scale sine, 0.8 V peak differential
let kb = 1.380649e-23
let pfs = 0.8^2 / 2
let cs = 7 * $cuv
let ktc = 4 * kb * $tkv / (cs * osrv)
let ota = $ota2v / osrv
let oth = $oth2v / osrv
let dacsw = $arr2v / osrv
let tot = ktc + ota + oth
let cs_ff = cs * 1e15
let ktc_dbfs = 10 * log10(ktc / pfs)
let ota_dbfs = 10 * log10(ota / pfs)
let oth_dbfs = 10 * log10(oth / pfs)
let dacsw_dbfs = 10 * log10(dacsw / pfs)
let fl_dbfs = 10 * log10(fl2 / pfs)
let noise_dbfs = 10 * log10(tot / pfs)
let nuv = sqrt(tot) * 1e6
if $badv = 0
  if oth > 0
    echo "cs1_ff = $&cs_ff"
    echo "ktc_dbfs = $&ktc_dbfs"
    echo "ota_dbfs = $&ota_dbfs"
    echo "other_dbfs = $&oth_dbfs"
    echo "dacsw_dbfs = $&dacsw_dbfs"
    echo "flicker_dbfs = $&fl_dbfs"
    echo "noise_uv = $&nuv"
    echo "noise_dbfs = $&noise_dbfs"
  end
end
.endc
.end
