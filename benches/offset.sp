* Flash offset and decision time

.include ../cells/flash.spice

* sub-mV decisions need tighter tolerances than the default 1e-3
.options reltol=1e-4

* differential input at each decision, one level a clock
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0

* supplies and references through the pin impedances
VAVDD AVDD 0 {vdd}
VREFP REFPS 0 1.3
RREFP REFPS REFP 50
VREFN REFNS 0 0.5
RREFN REFNS REFN 50
VPD PDS 0 0
RPD PDS PD 50

* comparator clock: decisions on the rising edges at 50 ns + n * 100 ns
VCLK CLKS 0 PULSE(0 {dvdd} 50n 1n 1n 49n 100n)
RCLK CLKS CLK 50

* input staircase through the OTA output resistance
* Each level moves while the clock is low, 5 ns after the previous decision has been held.
VINP INPS 0 PWL(0 {0.9+d0/2} 105n {0.9+d0/2} 107n {0.9+d1/2} 205n {0.9+d1/2} 207n {0.9+d2/2} 305n {0.9+d2/2} 307n {0.9+d3/2} 405n {0.9+d3/2} 407n {0.9+d4/2}
+ 505n {0.9+d4/2} 507n {0.9+d5/2} 605n {0.9+d5/2} 607n {0.9+d6/2} 705n {0.9+d6/2} 707n {0.9+d7/2} 805n {0.9+d7/2} 807n {0.9+d8/2}
+ )
VINN INNS 0 PWL(0 {0.9-d0/2} 105n {0.9-d0/2} 107n {0.9-d1/2} 205n {0.9-d1/2} 207n {0.9-d2/2} 305n {0.9-d2/2} 307n {0.9-d3/2} 405n {0.9-d3/2} 407n {0.9-d4/2}
+ 505n {0.9-d4/2} 507n {0.9-d5/2} 605n {0.9-d5/2} 607n {0.9-d6/2} 705n {0.9-d6/2} 707n {0.9-d7/2} 805n {0.9-d7/2} 807n {0.9-d8/2}
+ )
RINP INPS INP 1k
RINN INNS INN 1k

XF INP INN REFP REFN PD CLK T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VCM RDY RDYB AVDD 0 flash

* next-stage load on every output, estimated: about 8 sc_hd inputs of dacdrv and the logic (20 fF)
* and their wire (10 fF). Real gates here double the run time.
CLT0 T0 0 30f
CLB0 TB0 0 30f
CLT1 T1 0 30f
CLB1 TB1 0 30f
CLT2 T2 0 30f
CLB2 TB2 0 30f
CLT3 T3 0 30f
CLB3 TB3 0 30f
CLT4 T4 0 30f
CLB4 TB4 0 30f
CLT5 T5 0 30f
CLB5 TB5 0 30f
CLT6 T6 0 30f
CLB6 TB6 0 30f

.csparam vddc={vdd}

.control
save v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(tb6) i(vrefp) i(vavdd)

* loop state
* A vector made after an analysis vanishes with that analysis's plot, so all of them are made here.
* ideal thresholds (k - 3) * VREF / 7 at the bench reference
let th = (vector(7) - 3) * 0.8 / 7
let lo = th - 0.0571429
let hi = th + 0.0571429
let off = th * 0
let bad = 0
let vh = vddc / 2
let v1 = 0.1 * vddc
let v9 = 0.9 * vddc
let worst = 0
let mid = 0
let n = 0
let tread = 0
let iter = 0

* search over half an LSB either side, all seven at once: decision k+1 tests comparator k
* The levels are those of a bisection of the window into 512 steps (9 halvings), and the result is
* the same step, the one whose lower end decides low and whose upper end decides high. The search
* tests the threshold first, then 32, 64 and 128 steps (7.1, 14.3 and 28.6 mV) out on the side the
* first decision gave, and halves the bracket that remains. A trip point within 7.1 mV of its
* threshold takes 7 transients instead of 9; one beyond 28.6 mV takes 11.
* signoff sim signoff/scarp.toml offset --corner tt --samples 0: off0..off6 as with the bisection,
* decision 1.6162 ns, 34 s of CPU in all with this deck; the same figures in 49 s at 3728865.
* KLU saved little here and moved one trip point by one step at ff_hot and one at ss_cold, so it
* is not set.
let gstep = 0.1142858 / 512
let nlo = vector(7) * 0
let nhi = vector(7) * 0 + 512
let nt = vector(7) * 0
let busy = 7
let a = 0
let b = 0
let t = 0
alterparam d0 = -0.4
while busy > 0
  foreach k 0 1 2 3 4 5 6
    let a = nlo[$k]
    let b = nhi[$k]
    let t = floor((a + b) / 2)
    if b - a > 1
      if a >= 256
        if a < 384
          if b > 384
            let t = 384
          end
        end
        if a < 320
          if b > 320
            let t = 320
          end
        end
        if a < 288
          if b > 288
            let t = 288
          end
        end
      end
      if b <= 256
        if b > 128
          if a < 128
            let t = 128
          end
        end
        if b > 192
          if a < 192
            let t = 192
          end
        end
        if b > 224
          if a < 224
            let t = 224
          end
        end
      end
      if a < 256
        if b > 256
          let t = 256
        end
      end
    end
    let nt[$k] = t
    let mid = lo[$k] + t * gstep
    if b - a <= 1
      let mid = lo[$k] + (a + 0.5) * gstep
    end
    let n = $k + 1
    alterparam d$&n = $&mid
  end
  reset
  tran 2n 800n
  let busy = 0
  foreach k 0 1 2 3 4 5 6
    if nhi[$k] - nlo[$k] > 1
      let tread = 195n + 100n * $k
      meas tran q find v(t$k) at=$&tread
      if q > vh
        let nhi[$k] = nt[$k]
      else
        let nlo[$k] = nt[$k]
      end
    end
    if nhi[$k] - nlo[$k] > 1
      let busy = busy + 1
    end
  end
  let iter = iter + 1
  if iter >= 12
    let busy = 0
  end
end
let hi = lo + nhi * gstep
let lo = lo + nlo * gstep
echo "search: $&iter transients"
meas tran iref avg i(vrefp) from=100n to=800n
let ladder = -iref * 1e6
echo "ladder_ua = $&ladder"
meas tran iavdd avg i(vavdd) from=100n to=800n
let supply = -iavdd * 1e6
echo "avdd_ua = $&supply"
let off = ((lo + hi) / 2 - th) * 1000
let worst = vecmax(abs(off))

* a trip point outside the first window leaves the bracket at its edge
foreach k 0 1 2 3 4 5 6
  let n = abs(off[$k])
  if n > 56
    let bad = bad + 1
    echo "comparator $k trips more than half an LSB from its threshold"
  end
end

* decision time on comparator 6, 1 mV either side of its trip point
* Decisions 0-6 repeat the bisection staircase, so the ladder sits in the same state as when the trip
* point was found; decision 7 then sets T6 and decision 8 clears it.
let mid = (lo[6] + hi[6]) / 2
let n = mid + 0.001
alterparam d7 = $&n
let n = mid - 0.001
alterparam d8 = $&n
reset
tran 2n 900n
meas tran tc1 when v(clk)=$&vh rise=8
meas tran tc2 when v(clk)=$&vh rise=9
meas tran tq1 when v(t6)=$&v9 rise=1 td=740n
meas tran tb1 when v(tb6)=$&v1 fall=1 td=740n
meas tran tq2 when v(t6)=$&v1 fall=1 td=840n
meas tran tb2 when v(tb6)=$&v9 rise=1 td=840n
let tdec = max(max(tq1, tb1) - tc1, max(tq2, tb2) - tc2) * 1e9

* mean square of the seven errors: a statistic takes one value a run, and the mean of this over
* the samples is the mean square over all their draws
if bad = 0
  foreach k 0 1 2 3 4 5 6
    let n = off[$k]
    echo "off{$k}_mv = $&n"
  end
  let ms = mean(off * off)
  echo "ms_mv2 = $&ms"
  echo "worst_mv = $&worst"
end
echo "decision_ns = $&tdec"
.endc

.end
