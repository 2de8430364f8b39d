offset2: second-stage comparator, trip point and decision time as the top level uses it
.include ../cells/strongarm.spice
.include ../cells/dacdrv.spice
.include ../cells/lvlshift.spice

* off_mv is the differential input u2 = V(U2P) - V(U2N) at which V2 goes high: v2 = +1 above it.
* It is the mean of two bisections, one after a low and one after a high decision (offa_mv,
* offb_mv; hyst_mv is their difference). decision_ns is the time from CK_CMP through half its swing
* to V2 and V2B through 90 and 10 % of AVDD, at 1 mV from the trip point, the later of a rising and
* a falling decision.

* sub-mV decisions need tighter tolerances than the default 1e-3
.options reltol=1e-4
.options klu

* differential input at the four decisions of a run: a low one, the first test, a high one and
* the second test, so that each test point is bisected after a decision of either polarity
.param d0=-0.04 da=0 d2=0.04 db=0

* supplies through the bench
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* comparator clock CK_CMP, from the bench with the edges that clkgen's inv_4 gives it in this load:
* 0.38 ns rise and 0.17 ns fall (10 to 90 %), read from a run of this deck with clkgen driven by
* the 50 ohm, 1 ns-edge CLK in place of this source, at tt. The phase generator itself took 9 s of
* each 10 s run. CK_CMP rises as P2 falls, at 101.7 ns + n * 100 ns, n = 0..3, and is high for
* 52.9 ns.
VCKC CKCS 0 pulse(0 {dvdd} 101.5n 0.48n 0.21n 52.5n 100n)
RCKC CKCS CKC 50

* CK_CMP also clocks the flash's seven comparators: their clock buffers' gates (3/0.25 hvt PMOS and
* 1/0.15 NMOS, about 9.5 fF each) and the wire across the flash, estimated
CCKL CKC 0 90f

* VCM as the flash delivers it: the ladder midpoint (20 kohm) and 40 kohm into 3 pF of MIM
VVCM VCMS 0 0.9
RVCM VCMS VCM 60k
XCM1 VCM 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCM2 VCM 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCM3 VCM 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* u2 through OTA2's output impedance
* In the hold phase OTA2 sees Ci2 = 100 fF against about 230 fF of input gate on its summing node
* (2/3 Cox W L of the 40/1 input device, estimated), so beta is about 0.3 and its closed-loop output
* resistance 1/(beta*gm) is about 3.5 kohm per side (gm 0.95 mS, the ota cell's input device at the
* operating point of the loop1 network at tt); at the decision the node itself holds
* the kick: Ci2 in series with the summing node, the CMFB's sensing capacitor, the cascodes' drains
* and the wire, about 150 fF a side, estimated. The input moves in P2, with the clock low, 70 ns
* into each clock, as OTA2's output does while it integrates.
VU2P U2PS 0 pwl(0 {0.9+d0/2} 170n {0.9+d0/2} 172n {0.9+da/2} 270n {0.9+da/2} 272n {0.9+d2/2}
+ 370n {0.9+d2/2} 372n {0.9+db/2})
VU2N U2NS 0 pwl(0 {0.9-d0/2} 170n {0.9-d0/2} 172n {0.9-da/2} 270n {0.9-da/2} 272n {0.9-d2/2}
+ 370n {0.9-d2/2} 372n {0.9-db/2})
RU2P U2PS U2P 3.3k
RU2N U2NS U2N 3.3k
CU2P U2P 0 150f
CU2N U2N 0 150f

* the comparator, as in the top level
Xcmp2 U2P U2N VCM VCM CKC V2 V2B DN2 RD2 AVDD 0 strongarm

* its load: dacdrv's Cf2 pair (V2 and V2B on two NMOS gates each), the logic's input on V2 and the
* wire to the V2 test pin (estimated 15 fF), and 5 fF of wire on V2B. The first-stage codes are
* held, and so is P2D, low as it is at the decision: it falls 0.5 ns after CK_CMP rises.
VTLO TLO 0 0
VTHI THI 0 {vdd}
VP2D P2D 0 0
Xdac TLO TLO TLO TLO TLO TLO TLO THI THI THI THI THI THI THI V2 V2B P2D
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PL0 PL1 PL2 PL3 PL4 PL5 PL6
+ NH0 NH1 NH2 NH3 NH4 NH5 NH6 NL0 NL1 NL2 NL3 NL4 NL5 NL6 FPH FPL FNH FNL TD0 TD1 TD2 TD3 TD4 TD5 TD6 V2D DVDD 0 dacdrv
CLV2 V2 0 15f
CLV2B V2B 0 5f

.csparam vddc={vdd}
.csparam dvddc={dvdd}

.control
save v(CKC) v(V2) v(V2B)

* search over +-40 mV, both tests at once; V2 is read 5 ns before the next decision
* The levels are those of a bisection of the window into 1024 steps (10 halvings), and the result is
* the same step, the one whose lower end decides low and whose upper end decides high. The search
* tests zero first, then 32, 64, 128 and 256 steps (2.5, 5, 10 and 20 mV) out on the side the first
* decision gave, and halves the bracket that remains. A trip point within 2.5 mV of zero takes 7
* transients instead of 10; one beyond 20 mV takes 13.
* signoff sim signoff/scarp.toml offset2 --corner tt --samples 0: the same figures as with the
* bisection, 12 s of CPU in all with this deck; 17 s at 3728865.
* A vector made after an analysis vanishes with that analysis's plot, so all of them are made here.
let lo = vector(2) * 0 - 0.04
let hi = vector(2) * 0 + 0.04
let gstep = 0.08 / 1024
let nlo = vector(2) * 0
let nhi = vector(2) * 0 + 1024
let nt = vector(2) * 0
let busy = 2
let a = 0
let b = 0
let t = 0
let vh = vddc / 2
let v1 = 0.1 * vddc
let v9 = 0.9 * vddc
let mid = 0
let q = 0
let bad = 0
let iter = 0
let trip = vector(2)
let offa = 0
let offb = 0
let off = 0
let hyst = 0
let edge = 0
let n = 0
let t1 = 0
let t3 = 0
let tdec = 0
while busy > 0
  foreach k 0 1
    let a = nlo[$k]
    let b = nhi[$k]
    let t = floor((a + b) / 2)
    if b - a > 1
      if a >= 512
        foreach g 768 640 576 544
          if a < $g
            if b > $g
              let t = $g
            end
          end
        end
      end
      if b <= 512
        foreach g 256 384 448 480
          if b > $g
            if a < $g
              let t = $g
            end
          end
        end
      end
      if a < 512
        if b > 512
          let t = 512
        end
      end
    end
    let nt[$k] = t
    if b - a <= 1
      let t = a + 0.5
    end
    let mid = lo[$k] + t * gstep
    if $k = 0
      alterparam da = $&mid
    else
      alterparam db = $&mid
    end
  end
  reset
  tran 0.2n 445n 0 0.5n
  meas tran q0 find v(V2) at=195n
  meas tran q2 find v(V2) at=395n
  if q0 > vh
    let bad = bad + 1
  end
  if q2 < vh
    let bad = bad + 1
  end
  if nhi[0] - nlo[0] > 1
    meas tran q find v(V2) at=295n
    if q > vh
      let nhi[0] = nt[0]
    else
      let nlo[0] = nt[0]
    end
  end
  if nhi[1] - nlo[1] > 1
    meas tran q find v(V2) at=440n
    if q > vh
      let nhi[1] = nt[1]
    else
      let nlo[1] = nt[1]
    end
  end
  let busy = 0
  foreach k 0 1
    if nhi[$k] - nlo[$k] > 1
      let busy = busy + 1
    end
  end
  let iter = iter + 1
  if iter >= 14
    let busy = 0
  end
end
let hi = lo + nhi * gstep
let lo = lo + nlo * gstep
echo "search: $&iter transients"
let trip = (lo + hi) / 2
let offa = trip[0] * 1000
let offb = trip[1] * 1000
let off = (offa + offb) / 2
let hyst = offb - offa
let edge = vecmax(abs(trip))

* decision time, 1 mV from each trip point: V2 rises at the second decision and falls at the fourth
let n = trip[0] + 0.001
alterparam da = $&n
let n = trip[1] - 0.001
alterparam db = $&n
reset
tran 0.2n 445n 0 0.5n
meas tran tc1 when v(CKC)=$&vh rise=2
meas tran tc3 when v(CKC)=$&vh rise=4
let t1 = tc1 - 2n
let t3 = tc3 - 2n
meas tran tq1 when v(V2)=$&v9 rise=1 td=$&t1
meas tran tb1 when v(V2B)=$&v1 fall=1 td=$&t1
meas tran tq3 when v(V2)=$&v1 fall=1 td=$&t3
meas tran tb3 when v(V2B)=$&v9 rise=1 td=$&t3
let tdec = max(max(tq1, tb1) - tc1, max(tq3, tb3) - tc3) * 1e9

* valid only if the fixed decisions came out right in every run and both trip points lie inside
* the window
if bad = 0
  if edge < 0.039
    echo "offa_mv = $&offa"
    echo "offb_mv = $&offb"
    echo "hyst_mv = $&hyst"
    echo "off_mv = $&off"
    echo "decision_ns = $&tdec"
  else
    echo "a trip point lies at the edge of the +-40 mV window"
  end
else
  echo "a fixed decision came out wrong"
end
.endc

.end
