# scarp-cascade datasheet

A SKY130 hard macro that digitises the scaled core-rail sense of a power manager: a fully
differential 1-1 MASH delta-sigma modulator, 10 MHz clock, oversampling ratio 16 (312.5 kHz band),
full scale 0.8 V differential.

Every figure below says where it comes from: **model** (the real-number model with block
parameters from this corner's runs on the extracted integ1), **extracted** (transistors, with integ1
as extracted from its layout, capacitance only, and the other blocks as schematics with estimated
wire loads) or **schematic**, and names the run that made it. "CI run of commit 485c9a0" is the run
of `.ci/run` on a clean clone with an empty HOME, on eight cores (in /tmp/ci_R, 2026-12-25, exit 0),
on the present circuit: OTA2 at its own current and integ2's switches within their budget. "CI run
of commit ae7f986" is the run of
`.ci/run` on a clean clone with an empty HOME, on eight cores (in /tmp/ci_N, 2026-12-24, exit 0),
on the present circuit: level shifters, decision flags and clkgen's wait for them. "CI run of
commit ff2637b" is the same kind of run (in /tmp/ci_I, 2026-12-24) on the circuit before them.

## The design

- **Stage 1** (integ1): a stray-insensitive switched-capacitor integrator whose sampling capacitors
  are also the 3-bit DAC: seven 50 fF MIM units a side (Cs1 = 350 fF), Ci1 = 14 units (G1 = 1/2),
  bottom-plate sampling, lvt transmission-gate switches. OTA1 is a fully differential folded
  cascode with an NMOS lvt input pair (40/1 a side, drawn as eight fingers in common centroid)
  and switched-capacitor common-mode feedback. integ1 is the drawn core (17474 um2, layout
  below). Its settling row under Results is taken on the largest step of in-band conversion.
  An input that jumps across most of its range between two samples is outside this row, and the
  integration that follows such a jump fails 0.1 % FS at ss_cold.
- **Flash** (3 bits): seven StrongARM comparators with an SR latch each, on an 80 kohm
  res_high_po ladder from REFP to REFN whose midpoint is VCM; kick-back dummies at the inputs.
- **Stage 2** (integ2): samples u1 on Cs2a (14 units of 20 fF a side), subtracts the stage-1 DAC
  on Cd2 (7 units) and its own 1-bit DAC on Cf2 (35 fF); Cs2a G1 = Cd2 cancels the first
  integrator's state, so stage 2 digitises g(w1 - v1) = -g E1 with g = Cd2/Cf2 = 4 and
  G2 = Cf2/Ci2 = 0.35. A StrongARM gives the bit v2. OTA2 is OTA1's cell on its own bias lines
  at a third of the current (91 against 257 uA at tt): stage 2's errors reach the output shaped by
  (1 - z^-1)^2 and divided by g, and its settling at ss_cold bounds the cut. Cs2a's switches are
  3/0.15 and 4.5/0.35 lvt, 1.5 ns of Ron C into 280 fF at ss_cold.
- **Phases** (clkgen, sky130_fd_sc_hd): non-overlapping P1, P1D, P2, P2D; the comparators decide
  in the gap after P2 falls and before P1D rises, so Cs2a never loads u1 while the flash decides.
  The gap is a delay on DVDD (8.97 ns at ss_cold, 5.24 ns there with DVDD at 1.98 V: the window
  bench's runs in the README) and a wait: every
  comparator flags its decision, and P1 rises only when the delay has run out and every comparator
  has decided, whatever the split between AVDD and DVDD. A longer delay ends the wait for a
  comparator that hangs balanced. **DAC drivers** (dacdrv) switch each unit to REFP or REFN
  from its code bit in P2D.
- **Level shifters** (in dacdrv): the eight codes leave the AVDD comparators into NMOS gates under
  a cross-coupled DVDD latch, with no static current with either supply higher; the logic and
  the test pins T[6:0] and V2 take the shifted codes.
- **Cancellation** (rtl/scarp_cancel.sv): y = 4(2k[n-1] - 7) + 7(v2[n] - v2[n-1]), k the ones of
  the stage-1 code: Y = z^-2 X + (1 - z^-1)^2 E2/g. The output Y[6:0] is y as a 7-bit
  two's-complement code in -42..42, in units of FS/28. y is always even, so Y[0] is always 0 (the
  flow ties it to a constant cell).
- **Wake-up**: PD is synchronised on release; RSTI holds both integrators, the CMFB capacitors
  and the comparator clock until 20 clocks after the synchronised release; the comparators are
  enabled on the next falling edge and decide at once on the zero state, the integrators one
  falling edge later; VALID rises on the 32nd rising CLK edge after PD falls.
- **Bias**: a beta multiplier with a start-up circuit that PD cuts and re-arms, watching the bias
  current whenever PD is low; OTA1's and OTA2's lines each from their own mirrors of the core.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| AVDD, AVSS | AVDD | supply | integrators, comparators, ladder, bias |
| DVDD, DVSS | DVDD | supply | clkgen, dacdrv with the level shifters, cancellation logic |
| VINP, VINN | AVDD | input | differential input, common mode 0.9 V |
| REFP, REFN | AVDD | input | reference, 1.3 V and 0.5 V; full scale is V(REFP) - V(REFN) |
| CLK | DVDD | input | 10 MHz sampling clock, 50 % duty |
| PD | DVDD | input | power-down, high active, asynchronous |
| Y[6:0] | DVDD | output | combined code, two's complement, FS/28 a step; Y[0] is always 0 |
| VALID | DVDD | output | high from the 32nd rising CLK edge after PD falls |
| T[6:0], V2 | DVDD | output | stage codes, for test, from the level shifters; each drives the die's test logic, one sc_hd input behind up to 50 fF of wire, not a pad |

## Operating conditions

| quantity | range |
|---|---|
| AVDD, DVDD | 1.62 to 1.98 V each; either may be up to 0.36 V above the other |
| AVSS, DVSS | 0 V; separate pins and separate metal, joined inside the macro only through the p-substrate (no deep n-well), so the die must join them at its own ground |
| temperature | -40 to 105 C |
| REFP, REFN | 1.3 V and 0.5 V, source impedance up to 50 ohm each |
| VINP, VINN | common mode 0.9 V, source impedance up to 1 kohm each; differential input up to full scale |
| CLK | 10 MHz, 50 % duty, edges about 1 ns, source 50 ohm |
| PD | held high until AVDD and DVDD are both valid: the wake-up counter and the code pipeline are reset only by PD |

## Pin currents

Converting, at tt (1.8 V, 27 C), mean over the 96 clocks after VALID, positive into the macro
(dc bench at +0.5 FS, extracted, CI run of commit 485c9a0, OTA2 at its own current):

| pin | current |
|---|---|
| AVDD | 498.3 uA |
| DVDD (clkgen, dacdrv with the level shifters, which also drive the test pins, and the logic's eight input gates; the rest of the logic runs in Icarus and is not counted) | 30.3 uA |
| power from every supply and reference pin | 0.9615 mW |

At ss_cold AVDD draws 361.4 uA and at ff_hot 694.4 uA (same run, +0.5 FS); the power is 0.640 and
1.453 mW there. With OTA2 at OTA1's current (CI run of commit ae7f986) AVDD drew 639.4 uA at tt
and the power was 1.215 mW. REFP and REFN carried 12.5 and -12.5 uA in that run.

In power-down with the clock running, at ff_hot (pd bench, extracted, 4 to 6 us after the start,
CI run of commit 485c9a0):

| pin | equal supplies | DVDD 1.62 V, AVDD 1.98 V | AVDD 1.62 V, DVDD 1.98 V |
|---|---|---|---|
| AVDD | 0.0091 uA | 0.0092 uA | 0.0081 uA |
| DVDD (as above, logic's input gates included) | 0.0154 uA | 0.0101 uA | 0.0175 uA |
| REFP | 0.34 nA | 0.97 nA | 0.32 nA |
| REFN | 0.08 nA | 0.86 nA | 0.12 nA |
| VINP, VINN | 0.05, 0.03 nA | 0.08, 0.22 nA | 0.06, 0.04 nA |

The logic's own current is not simulated apart from its eight input gates (it runs in Icarus); its
cells are 76 sc_hd cells, 31 of them flip-flops (flow bench).

## Results

| figure | specification | result | corner | from | run |
|---|---|---|---|---|---|
| peak in-band SNDR over the amplitude sweep, 5 mismatch samples | at least 54 dB | 63.55 to 63.84 / 63.52 to 63.87 / 63.61 to 63.96 dB | tt / ss_cold / ff_hot | model | CI run of commit 485c9a0 |
| the same, without mismatch | at least 54 dB (own row) | 63.40 / 63.21 / 64.74 dB | tt / ss_cold / ff_hot | model | CI run of commit 485c9a0 |
| SNDR of a 1024-clock 0.7 FS sine | (not a row) | 61.92 / 59.01 / 61.64 dB; at ff_hot 59.69 to 62.33 dB over five start phases, mean 61.28 dB | tt / ss_cold / ff_hot | extracted | `make sine` at commit c8e36d2 (the cells of f1f5603) |
| model minus transistors, weighted DC mean at -0.5 and +0.5 FS | at most 0.5 % FS | 0.091 / 0.009 / 0.200 % FS, worst of the two inputs | tt / ss_cold / ff_hot | model and extracted | CI run of commit 485c9a0 |
| weighted DC mean minus input at -0.5 and +0.5 FS | at most 1 % FS | 0.146 / 0.070 / 0.134 % FS | tt / ss_cold / ff_hot | extracted | CI run of commit 485c9a0 |
| the same at -0.875, 0 and +0.875 FS | at most 1 % FS | 0.137, 0.043, 0.073 % FS | tt | extracted | CI run of commit 485c9a0 |
| the same at 0 FS, 5 mismatch samples | at most 1 % FS | worst 0.301 % FS (+0.301, -0.033, +0.043, +0.091, +0.155) | tt | extracted | CI run of commit 485c9a0 |
| the same with AVDD 1.62 V and DVDD 1.98 V at -0.5 FS / AVDD 1.98 V and DVDD 1.62 V at +0.5 FS | at most 1 % FS (own rows) | 0.0941 / 0.0911 % FS | ss_cold / ff_hot | extracted | CI run of commit 485c9a0 |
| wake-up from overload (-0.97 FS, power-down, +0.97 FS), weighted mean | at most 1 % FS | 0.0977 % FS | tt | extracted | CI run of commit 485c9a0 |
| first codes after wake-up at the end code | at most 4 (own row) | 0 | tt | extracted | CI run of commit 485c9a0 |
| the same order on the phase generator: comparators' first clock before the integrators' release | at least 50 ns (own row) | 99.82 / 99.64 / 99.87 ns | tt / ss_cold / ff_hot | schematic | CI run of commit 485c9a0 |
| second stage following the first stage's error, spread at +0.5 FS | at most 12 (own row) | 2.73 / 2.94 / 2.71 | tt / ss_cold / ff_hot | extracted | CI run of commit 485c9a0 |
| first-integrator settling, 40 ns, largest step of in-band conversion (input 3/7 FS against code 3), input-referred | at most 0.1 % FS | 0.0324 % FS worst (0.0183 at ss_cold) | ff_hot | extracted integ1 | CI run of commit 485c9a0 |
| supply rejection at 300 kHz, 20 mismatch samples | at least 40 dB | 59.3 / 58.8 / 61.3 dB | tt / ss_cold / ff_hot | extracted integ1 | CI run of commit 485c9a0 |
| power while converting | at most 4 mW | 0.9615 mW (1.215 mW with OTA2 at OTA1's current, CI run of commit ae7f986) | tt | extracted | CI run of commit 485c9a0 |
| Schreier figure of merit, peak SNDR without mismatch + 10 log10(312.5 kHz / power) | (not a row) | 148.5 / 150.1 / 148.1 dB | tt / ss_cold / ff_hot | model and extracted | CI run of commit 485c9a0 |
| stage 2's cost, pooled SNDR with stage 2 ideal less measured, mean over the sweep | at most 0.5 dB (own row) | -0.112 / -0.023 / +0.166 dB | tt / ss_cold / ff_hot | model | CI run of commit 485c9a0 |
| power-down AVDD current, clock running | at most 5 uA | 0.0091 uA (0.0092 uA with DVDD at 1.62 V) | ff_hot | extracted | CI run of commit 485c9a0 |
| power-down DVDD current, clock running, logic's input gates included | at most 0.05 uA (own row) | 0.0154 uA (0.0175 uA with AVDD at 1.62 V and DVDD at 1.98 V) | ff_hot | extracted | CI run of commit 485c9a0 |
| bias within 2 % after release | at most 2 us | 0.429 us | ss_cold | schematic | CI run of commit 485c9a0 |
| OTA1 phase margin in the integration phase, differential / common mode | at least 60 / 45 deg | 95.8 / 93.7 deg | worst corner | schematic | CI run of commit 485c9a0 |
| OTA2 phase margin in the integration phase, differential / common mode | at least 60 / 45 deg | 83.2 / 78.4 deg | worst corner | schematic | CI run of commit 485c9a0 |
| flash trip-point error, 20 mismatch samples | at most 15 mV | 12.39 mV (3.24 to 12.39); met only because the decision flags reshuffled the fixed-seed draws (17.52 mV in the CI run of commit ff2637b), which counts as no fix | tt | schematic | CI run of commit 485c9a0 |
| the same without mismatch | at most 5 mV (own row) | 3.24 / 2.79 / 2.79 mV | tt / ss_cold / ff_hot | schematic | CI run of commit 485c9a0 |
| flash trip-point errors, mean square of the 140 draws | at most (2.5 mV)^2 (own row) | **open**: 15.06 mV^2, 3.88 mV rms, pending with three recorded attempts | tt | schematic | CI run of commit 485c9a0 |
| comparator decision at 1 mV | at most 5 ns | 3.17 ns | ss_cold | schematic | CI run of commit 485c9a0 |
| decision gap of the phase generator | at least 5 ns (own row) | 8.98 ns | ss_cold | schematic | CI run of commit 485c9a0 |
| decision window margin, last latch change to P1D, 1 mV overdrive, DVDD 0.36 V above AVDD / AVDD 0.36 V above DVDD | at least 1 ns (own rows) | 2.28 / 2.61 / 1.91 ns; 4.90 / 7.91 / 3.38 ns | tt / ss_cold / ff_hot | schematic, window bench | CI run of commit 485c9a0 |
| decision margin in the whole circuit, equal supplies / split supplies / wake-up with DVDD above AVDD | at least 1 ns (own rows) | 2.197 to 6.477 ns / 1.654 and 3.269 ns / 2.860 ns | every corner / ss_cold, ff_hot / ss_cold | extracted | CI run of commit 485c9a0 |
| level shifter delay, AVDD and DVDD each at 1.62 and 1.98 V | at most 5 ns (own row) | 0.58 to 1.57 ns | every corner | schematic | CI run of commit 485c9a0 |
| level shifter static current | at most 0.002 uA (own row) | 0.00038 uA worst | ff_hot, DVDD 1.98 V | schematic | CI run of commit 485c9a0 |
| in-band thermal noise | at most -75 dBFS (own row, budget) | -78.8 / -81.1 / -77.1 dBFS, an estimate | tt / ss_cold / ff_hot | schematic, .noise | CI run of commit 485c9a0 |
| logic: failed checks / unknown outputs after reset | 0 / 0 | 0 of 73549 / 0 of 1979 | | RTL, Icarus | CI run of commit 485c9a0 |
| logic: flow violations, setup and hold slack (slow and fast, 5 % derate) | 0, at least 0, at least 0 ns | 0, 9.75 ns, 0.195 ns | sky130_fd_sc_hd ss_n40C_1v60, ff_100C_1v95 | routed sc_hd | CI run of commit 485c9a0 |
| integ1 area | | 17474 um2 | | layout | `signoff run signoff/integ1.toml`, same CI run |

OTA2's margin in the sampling phase, where Ci2 alone closes its loop, is lower and is not measured
by the loop bench.

## Curves

SNDR against input amplitude, the model at each corner with its five mismatch samples:

![SNDR against amplitude](sndr_amplitude.png)

The model's and the transistors' spectra at tt, 0.7 FS:

![spectra](spectra.png)

DC transfer at tt, transistors and model:

![DC transfer](dc_transfer.png)

The drawn integ1 (17474 um2):

![integ1 layout](integ1_layout.png)

The plots are written by doc/plots.py (`make plots`) from the CI run of commit ff2637b, on the circuit before the level shifters and decision flags (model sweeps at every corner and sample, the dc runs at tt, model sample 1 at tt for the spectrum) and `make sine` at commit 999fdea.

## The model beside the transistor sine

The transistor sine of `make sine` (1024 clocks of a 0.7 FS sine at 107.4 kHz after VALID, whole
circuit with the extracted integ1, no mismatch, commit c8e36d2, whose cells are those of commit
f1f5603; at ff_hot at five start phases) against the model at the same corner, input, amplitude
and phase, with the parameters that the dc bench's block runs gave at that corner without mismatch
(CI run of commit f1f5603, dc at +0.5 FS), run by
`tclsh scripts/model_sine.tcl build/signoff/scarp/spec/dc/CORNER_dcin_0.5/model.params 0.7 11 PHASE`:

| corner, phase | transistors, one record | model, the same record | model, 64 records pooled | model, range of single records |
|---|---|---|---|---|
| tt, 0 deg | 61.92 dB | 63.01 dB | 59.58 dB | 55.01 to 63.38 dB |
| ss_cold, 0 deg | 59.01 dB | 59.49 dB | 59.78 dB | 56.57 to 63.80 dB |
| ff_hot, 0 deg | 61.64 dB | 63.00 dB | 60.89 dB | 57.28 to 66.01 dB |
| ff_hot, 72 deg | 59.69 dB | 64.80 dB | 60.56 dB | 57.85 to 64.85 dB |
| ff_hot, 144 deg | 62.33 dB | 59.28 dB | 59.02 dB | 56.72 to 62.11 dB |
| ff_hot, 216 deg | 60.70 dB | 58.76 dB | 60.76 dB | 57.25 to 64.90 dB |
| ff_hot, 288 deg | 62.04 dB | 62.76 dB | 62.26 dB | 60.44 to 64.02 dB |

At ff_hot the five transistor records average 61.28 dB and the model's five 61.72 dB, 0.44 dB
apart; record by record the two differ by up to 5.1 dB either way, the scatter of single records.
Single 1024-clock records of the same loop scatter by several dB over start phases (the model's
64 records at each phase span the range in the last column), and the simulator's settings alone
move the transistor sine by about 1.3 dB (`make accuracy`, README). Every transistor record but
one lies inside the model's range of single records at its phase; ff_hot at 144 degrees reads
62.33 dB, 0.22 dB above the model's best record there and 3.31 dB above its pooled figure, on the
good side. So these runs show no mechanism that the model lacks; they cannot resolve one smaller
than about 1 dB in the mean of five records. Mechanisms the
model leaves out, each estimated small: the thermal noise (below), OTA1's slewing and nonlinear
settling (settling is one linear fraction of each step), the DAC unit errors of integ2 (shaped by
the second stage and divided by g), and the input-dependent shortfall of integ2's sampling at
ss_cold (Design failures, "integ2's sampling switches at ss_cold"), which the integ2_coef deck
folds into its coefficient.

## Noise

In-band thermal noise, referred to the input against a full-scale sine, is an **estimate from
.noise**, not a simulation of the clocked circuit: ngspice has no periodic noise analysis, and its
devices are silent in a transient. The noise deck adds 4kT/(Cs1 OSR) for both phases to OTA1's
noise in its integration-phase network from .noise (CI run of commit ff2637b; the CI run of commit
ae7f986 gave the same totals, -78.8 / -81.1 / -77.1 dBFS):

| corner | total | kT/C | OTA1 | other | OTA1's 1/f, not in the total |
|---|---|---|---|---|---|
| tt | -78.8 dBFS | -80.3 | -84.5 | -94.8 | -90.0 |
| ss_cold | -81.1 dBFS | -82.1 | -88.5 | -101.4 | -90.4 |
| ff_hot | -77.1 dBFS | -78.7 | -82.6 | -93.2 | -89.5 |

Against a 0.7 FS sine the total at tt sits about 76 dB below the signal, some 15 dB under the
quantisation noise that sets the model's SNDR.

## Open items

- **Flash spread**: the mean square of the 140 fixed-seed trip-point errors at tt is 15.06 mV^2
  (3.88 mV rms) against the own row's (2.5 mV)^2; the worst error, 12.39 mV, meets the
  specification's 15 mV. The input pairs hold 73.8 % of the variance and the latch NMOS 21.6 %;
  three attempts are recorded (Design failures, flash section), and the row is on the pending list.
- **CI's budget** of 300 core-minutes is not met (README, "Size and speed").
- Only integ1 is drawn; the other blocks are schematics with estimated wire loads.
