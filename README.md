# scarp-cascade

scarp-cascade is a SKY130 hard macro that digitises the scaled core-rail sense of a power manager.
It is a fully differential 1-1 MASH delta-sigma modulator: a first stage with a 3-bit flash quantiser
and a 3-bit capacitor DAC, and a 1-bit second stage behind an interstage gain of 4. It runs from a
10 MHz clock at an oversampling ratio of 16 (312.5 kHz band) and aims at 54 dB SNDR. Full scale is
the differential reference V(REFP) - V(REFN) = 0.8 V. The supply is 1.62 to 1.98 V and the
temperature range -40 to 105 C.

```
 VINP/VINN ─► integ1 ──u1──► flash (7 StrongARM, 80 kohm ladder) ──codes (AVDD)──┐
    (Cs1 = 7 x 50 fF, shared with the DAC)            │ decision flags            │
        ▲ DAC controls ◄──────────── dacdrv (sc_hd, level shifters) ◄────────────┤
 u1 ───► integ2 (Cs2a, Cd2, Cf2) ──u2──► strongarm ──V2 (AVDD)──────────────────┤
 CLK ──► clkgen (sc_hd) ──► P1 P1D P2 P2D, CK_CMP, RST   ◄── flags              │
 PD ───► bias (beta multiplier, start-up)          dacdrv ──T[6:0], V2 (DVDD)──► pins
                        T[6:0], V2 (DVDD) ──► scarp_cancel ──► Y[6:0], VALID, RSTI
```

The combined output is y = 4(2k[n-1] - 7) + 7(v2[n] - v2[n-1]), where k is the number of ones in
the first-stage thermometer code and v2 = +-1 the second-stage bit; Y = y/28 in units of full scale,
a 7-bit two's-complement code in -42..42. VALID rises on the 32nd rising CLK edge after PD falls.

## Results

The rows marked "CI run of 485c9a0" come from a clean-clone `.ci/run` of commit 485c9a0, the present
circuit (in /tmp/ci_R, empty HOME, started at 10:53 UTC on 2026-12-25; the last 15 minutes of one
`make sine` run shared the machine with its first 15 minutes, at a lower priority). It exited 0
after 61.0 minutes and 448 minutes of CPU on eight cores: `SIGNOFF PASS` for signoff/integ1.toml
and `SIGNOFF OPEN` for signoff/scarp.toml, whose one failed row, flash_spread, is on the pending
list; the faults check caught all five planted faults. Its circuit differs from that of the
earlier run of f1f5603 (in /tmp/ci_P, which failed on the pd bench's sources, Design failures,
"The power-down bench without the sine's phase") only in Cf2's wider P1 switches in integ2, and
its settle deck steps at most 0.5 ns instead of 0.2 ns. The DC means at -0.5, +0.5, -0.875, 0 and
+0.875 FS, the model gaps, the mismatch samples' DC readings and the power (to 0.1 uW) read the same in both;
the model's SNDR moved by up to 0.23 dB with its block parameters, and the psrr, split-supply and
decision-margin figures moved with Cf2's switches; how they moved each sample and each pattern of
codes was not traced. Otherwise, the figures below come from one CI run (`.ci/run`) of commit ff2637b
on a clean clone in /tmp/ci_I with an empty HOME, on eight cores, made on 2026-12-24
(56 minutes); it printed `SIGNOFF PASS` for signoff/integ1.toml and `SIGNOFF OPEN` for
signoff/scarp.toml, whose one failed row, flash_offset, was on the pending list. That run predates
the level shifters, the decision flags and clkgen's wait for them. A clean-clone run of commit
47c9c0a, the present circuit (in /tmp/ci_L, empty HOME, started at 18:02 UTC), finished after
97 minutes and 643 minutes of CPU on eight cores and exited 1: every row was met or pending but
psrr, which read 12.18 dB in one mismatch draw at ff_hot, a step of the trapezoidal rule that
flipped a clock flop in the bench (Design failures, "A clock flop flipped by the trapezoidal
rule"); the psrr bench now integrates with Gear. A clean-clone run of commit ae7f986, the same
circuit with Gear in the psrr bench (in /tmp/ci_N, empty HOME, started at 22:41 UTC), exited 0
after 114 minutes and 668 minutes of CPU on eight cores, with `make crossings` running two jobs
beside it: `SIGNOFF PASS` for signoff/integ1.toml and `SIGNOFF OPEN` for signoff/scarp.toml, whose
one failed row, flash_spread, is on the pending list. Of the figures quoted below from the run of
47c9c0a, those compared with this run read the same in it (the DC means at -0.5, +0.5, -0.875, 0 and
+0.875 FS, model minus transistors, power, wake-up, the decision and window margins); the psrr and
mismatch rows are its own. The rows marked "CI run of 47c9c0a" take their
figures from that run; its decision margins were 1.763 to 6.412 ns with
equal supplies (at least 1), the window margins 1.912, 2.276 and 2.61 ns with DVDD above AVDD
(ff_hot, tt, ss_cold) and 4.899 and 7.906 ns with AVDD above DVDD (tt, ss_cold). Every other
figure below is of the earlier circuit unless a row names a later run; the present circuit's own
runs are also in "Supply domains" below. The changes after 47c9c0a are comments, documents, the
own row flash_offset_nominal, the dc bench's model block runs made only at plus and minus
half of full scale, and Gear in the psrr bench. "Model" means the
real-number model with block parameters from runs at the same corner and seed; "extracted" means
the transistors with integ1 as extracted from its layout (capacitance only), the other blocks as
schematics with estimated wire loads. The datasheet (doc/datasheet.md) has every pin, condition
and curve.

| row of the specification | limit | result | where | from |
|---|---|---|---|---|
| peak in-band SNDR over an amplitude sweep, 5 mismatch samples | at least 54 dB (stretch 60) | 63.55 to 63.84 / 63.52 to 63.87 / 63.61 to 63.96 dB | tt / ss_cold / ff_hot | model, model bench; CI run of 485c9a0 |
| model minus transistors, weighted DC mean at -0.5 and +0.5 FS | at most 0.5 % FS | 0.091 / 0.009 / 0.200 % FS, worst of the two inputs | tt / ss_cold / ff_hot | model and extracted, dc bench; CI run of 485c9a0 |
| stage 2's cost: pooled SNDR with stage 2 ideal less measured, mean over the sweep (own row) | at most 0.5 dB | -0.112 / -0.023 / +0.166 dB | tt / ss_cold / ff_hot | model, model bench without mismatch; CI run of 485c9a0 |
| Schreier figure of merit, peak SNDR without mismatch + 10 log10(band / power) | (not a row) | 148.5 / 150.1 / 148.1 dB (63.40 / 63.21 / 64.74 dB; 0.962 / 0.640 / 1.453 mW) | tt / ss_cold / ff_hot | model bench and dc bench at +0.5 FS; CI run of 485c9a0 |
| first-integrator settling in a 40 ns integration phase, largest step of in-band conversion (input 3/7 FS against code 3), input-referred | at most 0.1 % FS | 0.0324 % FS (0.0267 % at tt, 0.0183 % at ss_cold) | ff_hot | extracted integ1, settle bench (steps of at most 0.5 ns); CI run of 485c9a0 |
| first-integrator supply rejection at 300 kHz, worst of 20 mismatch samples | at least 40 dB (stretch 50) | 59.3 / 58.8 / 61.3 dB (59.3 / 58.0 / 56.7 dB in the CI run of f1f5603; Cf2's wider switches in integ2, a load in the bench, are the only change to its circuit since) | tt / ss_cold / ff_hot | extracted integ1, psrr bench (Gear, KLU); CI run of 485c9a0 |
| weighted DC mean at -0.5 and +0.5 FS | at most 1 % FS | 0.146 / 0.070 / 0.134 % FS, worst of the two inputs | tt / ss_cold / ff_hot | extracted, dc bench; CI run of 485c9a0 |
| weighted DC mean at -0.875, 0 and +0.875 FS | at most 1 % FS | 0.137 / 0.043 / 0.073 % FS | tt | same |
| weighted DC mean at 0 FS, 5 fixed-seed mismatch samples | at most 1 % FS | +0.301, -0.033, +0.043, +0.091, +0.155 % FS (OTA2's own bias lines reshuffled the fixed-seed draws) | tt | extracted, dc bench with mismatch; CI run of 485c9a0 |
| power while converting | at most 4 mW | 0.962 mW (1.215 mW with OTA2 at OTA1's current); 0.640 mW at ss_cold, 1.453 mW at ff_hot | tt, 1.8 V, 27 C | dc bench at +0.5 FS; CI run of 485c9a0 |
| wake-up from overload, -0.97 to +0.97 FS (W2) | at most 1 % FS | 0.0977 % FS (wake_first_codes 0) | tt | dc bench with wake = 1; CI run of 485c9a0 |
| power-down analog supply current, clock running | at most 5 uA | 0.0091 uA | ff_hot | pd bench; CI run of 485c9a0 |
| bias within 2 % after PD release | at most 2 us | 0.429 us | ss_cold | startup bench; CI run of 485c9a0 |
| phase margin of OTA1 in the integration phase, differential / common mode | at least 60 / 45 deg | 95.8 / 93.7 deg | ff_hot / ss_cold | loop1 bench; CI run of 485c9a0 |
| phase margin of OTA2 in the integration phase, differential / common mode | at least 60 / 45 deg | 83.2 / 78.4 deg | ff_hot / ss_cold | loop2 bench; CI run of 485c9a0 |
| self-checking bench of the cancellation network around the model | no failed check | 0 of 73549 | | logic bench, Icarus |
| reset test: output bits unknown after reset | none | 0 of 1979 | | logic bench, Icarus |
| stock OpenROAD flow: violations, setup and hold slack at the slow and fast corners, 5 % derate | 0, at least 0, at least 0 ns | 0, 9.75 ns, 0.195 ns | sky130_fd_sc_hd ss_n40C_1v60 / ff_100C_1v95 | flow bench |
| worst flash trip-point error, 20 mismatch samples | at most 15 mV | 12.39 mV, the samples 3.24 to 12.39 mV, without mismatch 3.24 mV; met only because the decision flags reshuffled the fixed-seed draws (17.52 mV before), which counts as no fix | tt | offset bench, `signoff sim signoff/scarp.toml offset --corner tt --samples 20` at commit 0ba7a77, the comparator of today |
| spread of the flash's 140 trip-point errors, rms over 20 samples | at most 2.5 mV ((2.5 mV)^2) | missed: 3.88 mV (15.06 mV^2; 3.85 mV as a standard deviation), pending with three recorded attempts | tt | same run |

OTA2's margin in the sampling phase, where Ci2 alone closes its loop, is lower and is not measured
by the loop bench.

Own rows on the whole circuit hold the sequencing and the switch order at every corner: no
integrator reset after the release, the release within 1.23 ns of a falling CLK edge, the input
switches starting to open 0.34 ns (ff_hot) to 1.08 ns (ss_cold) after the top-plate switches are
off, and P2D, which opens the DAC switches through dacdrv, falling 0.39 to 1.50 ns after P2 is
off. Without that order the extracted integ1 read 2.08 % FS at ff_hot (Design failures, "Input
switches opening before the top-plate switches"). The decision gap of the phase generator is
8.79 ns at ss_cold (at least 5). Two own rows answer the review of the first landing: the
second stage follows the first stage's error (stage2_tracking, the spread of the running sum of
g (w1 - v1) - v2 over the 96 clocks after valid: 2.5 to 2.7 at +0.5 FS, at most 12; 94 to 96 with
the stage-2 sign reversed), and the first codes after wake-up leave the end code at once
(wake_first_codes: 0 codes at the end code from VALID on, at most 4; 25 with the integrators
released before the comparators). That order is held on clkgen's own deck too (release_order: the
comparators' first clock 99.6 to 99.9 ns before the integrators' release at every corner, at least
50 ns, in the CI run of 485c9a0; -100.1 to -100.0 ns with the two enables exchanged, the planted
fault enables_exchanged, which the faults check now runs there). The in-band thermal noise, an estimate from .noise, is
-78.8 / -81.1 / -77.1 dBFS at tt / ss_cold / ff_hot (at most -75, the plan's budget).

The decision window has its own short bench (benches/window.sp): clkgen, the flash and the
stage-2 comparator wired as in the top level, each comparator's flag into clkgen, the comparators
enabled by a release of RSTI, and each clock one flash comparator and the stage-2 comparator
deciding 1 mV beyond their trip points, which the bench first finds by bisection in the same
sequence (to 0.125 mV; rising after a low decision, falling after a high one). The rows
window_margin (DVDD 0.36 V above AVDD) and window_margin_avdd_high (AVDD 0.36 V above DVDD) hold
the smallest time from the last comparator output change after CK_CMP to the rise of P1D, over 16
clocks, to at least 1 ns at every corner (D9); with the supplies equal the bench is run outside CI,
since each run costs about 10 core-minutes. The figures below come from `signoff sim signoff/scarp.toml window --corner C -j 2`
on a side branch whose clkgen, flash and comparator are those of commit 8d3897f and whose dacdrv had no level shifters yet (tt as three runs of one or two supply pairs each, by `--at`),
on the schematic:

| corner | AVDD | DVDD | margin | gap, P2 fall to P1D rise | slowest decision | P2 width | non-overlap |
|---|---|---|---|---|---|---|---|
| tt | 1.62 V | 1.62 V | 4.22 ns | 5.88 ns | 1.96 ns | 45.60 ns | 0.67 ns |
| tt | 1.98 V | 1.62 V | 4.89 ns | 5.88 ns | 1.29 ns | 45.60 ns | 0.67 ns |
| tt | 1.62 V | 1.98 V | 2.26 ns | 3.94 ns | 1.89 ns | 46.95 ns | 0.49 ns |
| tt | 1.98 V | 1.98 V | 2.95 ns | 3.94 ns | 1.19 ns | 46.95 ns | 0.49 ns |
| ss_cold | 1.62 V | 1.62 V | 6.43 ns | 8.97 ns | 2.98 ns | 43.45 ns | 0.88 ns |
| ss_cold | 1.98 V | 1.62 V | 7.89 ns | 8.97 ns | 1.48 ns | 43.43 ns | 0.88 ns |
| ss_cold | 1.62 V | 1.98 V | 2.60 ns | 5.24 ns | 2.90 ns | 45.95 ns | 0.61 ns |
| ss_cold | 1.98 V | 1.98 V | 4.13 ns | 5.25 ns | 1.35 ns | 45.95 ns | 0.61 ns |
| ff_hot | 1.62 V | 1.62 V | 2.97 ns | 4.29 ns | 1.58 ns | 46.79 ns | 0.49 ns |
| ff_hot | 1.98 V | 1.62 V | 3.37 ns | 4.29 ns | 1.17 ns | 46.79 ns | 0.49 ns |
| ff_hot | 1.62 V | 1.98 V | 1.90 ns | 3.22 ns | 1.51 ns | 47.52 ns | 0.39 ns |
| ff_hot | 1.98 V | 1.98 V | 2.31 ns | 3.22 ns | 1.09 ns | 47.52 ns | 0.39 ns |
In every run P1D rose on clkgen's delay, not on the flags: the gap varies by at most 0.009 ns over
the clocks of a run. The tightest case is ff_hot with DVDD above AVDD, where the delay is
shortest (3.22 ns) and the comparators on 1.62 V at 105 C take 1.51 ns. The clkgen bench, whose flags
stand decided, reads the same 5.24 ns gap at ss_cold with DVDD 1.98 V (`signoff sim
signoff/scarp.toml clkgen --corner ss_cold --at dvdd=1.98`, same sources): the delay alone.

### Supply domains

The comparators run on AVDD and the phase generator, the DAC drivers and the logic on DVDD, and
either supply may sit 0.36 V above the other. The eight codes cross into DVDD in dacdrv through
own level shifters (cells/lvlshift.spice): the comparator's Q and QB drive two NMOS under a
cross-coupled high-Vt PMOS latch on DVDD, so neither supply can drive a static current into the
other. The logic takes the shifted codes, through one sc_hd inverter a code in the benches so that
its input current is simulated, and so do the test pins T[6:0] and V2, which are meant for the
die's test logic. The kit's sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 ran beside the own
cell in the same bench and was not clearly better: 0.02 to 0.12 ns faster at most pairs, but
1.35 nA against 0.68 nA of static current at ff_hot with DVDD at 1.98 V, up to 0.28 nA from AVDD
through its input inverter, and 16 devices against 6 (lvlshift bench at commit ac0407a, each
with a test-pin buffer then). AVSS and DVSS are separate pins and separate metal, joined only
through the p-substrate; the top schematic states the plan, and every level shifter and DVDD
latch has its NMOS sources on DVSS.

Each comparator also flags its decision, and clkgen's P1 rises only when its delay has run out
and every comparator has decided, with a longer delay ending the wait for a comparator that hangs
balanced (Design failures, "Decisions past the window with DVDD above AVDD"). With the supplies
apart the whole circuit meets the DC rows and holds its decision margin:

| case | limit | result | from |
|---|---|---|---|
| level shifter delay, every corner, AVDD and DVDD each at 1.62 and 1.98 V | at most 5 ns | 0.58 to 1.57 ns | lvlshift bench, `signoff sim signoff/scarp.toml lvlshift`, commit 47c9c0a |
| level shifter static current with its test-pin load, same 12 runs | at most 0.002 uA | 0.0004 uA at worst (ff_hot, DVDD 1.98 V, AVDD 1.62 V) | same run |
| weighted DC mean, ss_cold, AVDD 1.62 V, DVDD 1.98 V, -0.5 FS | at most 1 % FS | 0.0941 % FS (0.0759 in the CI run of 47c9c0a) | dc bench, CI run of 485c9a0 |
| weighted DC mean, ff_hot, AVDD 1.98 V, DVDD 1.62 V, +0.5 FS | at most 1 % FS | 0.0911 % FS | same |
| decision margin, those two runs | at least 1 ns | 1.654 / 3.269 ns (2.579 / 3.278 in the CI run of 47c9c0a) | same |
| decision margin, wake-up sequence at ss_cold with DVDD 1.98 V | at least 1 ns | 2.860 ns (0.0005 % FS) | same |
| DVDD in power-down at ff_hot, AVDD 1.62 V, DVDD 1.98 V, with the logic's input gates as transistors | at most 0.05 uA | 0.0175 uA | pd bench, commit 0d6ef1c |

The wake-up run at ss_cold with DVDD at 1.98 V read 6 on wake_first_codes (CI runs of 47c9c0a
and 485c9a0), a row held at tt (at most 4; 0 there in the CI run of 485c9a0): at +0.97 FS the first
codes after VALID sat at the end code for six clocks. That row is not judged at that corner, and
the run's weighted mean is 0.0005 % FS (0.0117 in the CI run of 47c9c0a); it is recorded here as
seen.

Every planted fault is caught in the same run: the start-up injector on the wrong node
(bias_startup), the stage-2 DAC's controls exchanged between the sides of integ2 (stage2_sign:
the model's SNDR without mismatch, and integ2's feedback coefficient k_f on its own deck, row
stage2_feedback, -0.3498 against at least 0.3325 at tt; it also moved stage2_tracking from 2.5 to
94 in the CI run of ff2637b), the integrators' reset and the comparator
clock's enable on each other's flop (enables_exchanged: wake_first_codes in the CI runs up to
f1f5603, release_order on clkgen's deck since), OTA2's current cut about seven times deeper
(ota2_deep_cut: stage2_feedback), the cancellation's
second-stage difference with the wrong sign (logic_stage2_sign: the logic bench), and, in
signoff/integ1.toml, the last Ci unit of each row left off its nets in the layout (LVS).

The drawn integ1 is 17474 um2 (`signoff run signoff/integ1.toml`, which passed DRC, LVS and
extraction and caught the planted layout fault). Its layout is in doc/integ1_layout.png.

Every pin's current in power-down with the clock running, at ff_hot (pd bench, 4 to 6 us after
the start, after the phases have stopped; same CI run):

| pin | equal supplies | DVDD 1.62 V, AVDD 1.98 V | AVDD 1.62 V, DVDD 1.98 V |
|---|---|---|---|
| AVDD | 0.0084 uA | 0.0084 uA | 0.0075 uA |
| DVDD (logic excluded) | 0.0134 uA | 0.0087 uA | 0.0135 uA |
| REFP | 0.34 nA | 0.97 nA | 0.32 nA |
| REFN | 0.08 nA | 0.86 nA | 0.12 nA |
| VINP, VINN | 0.05, 0.03 nA | 0.08, 0.22 nA | 0.06, 0.04 nA |

### The second stage at its own current

OTA2 runs on its own bias lines in `bias` (VBN2 to VBCM2, a copy of OTA1's lines fed from mirrors
a third as wide), so the one `ota` cell draws 91 uA in integ2 against OTA1's 257 uA at tt
(operating point of the ota_gain deck, commit 11453cf). Stage 2's errors reach the output shaped
by (1 - z^-1)^2 and divided by g = 4, and a shortfall common to integ2's three branches is a gain
of the second integrator that its 1-bit loop absorbs; what bounds the cut is integ2's settling at
ss_cold, which sets its coefficients (at an eighth of the current k_f read 0.3303 there, under
stage2_feedback's 0.3325). Cs2a's sampling switches and their return to VCM are three times wider
(3/0.15 and 4.5/0.35 lvt, 5.4 kohm at mid-rail at ss_cold, 1.5 ns into 280 fF, within the plan's
2 ns). Before (commit 3728865) and after (commit 11453cf), `signoff sim signoff/scarp.toml BENCH
--corner C` on the schematic of these blocks:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop2 differential / common-mode phase margin (at least 60 / 45 deg) | 90.99 / 80.51 -> 84.08 / 80.94 | 98.40 / 76.00 -> 97.60 / 78.45 | 87.07 / 81.97 -> 83.22 / 82.26 |
| loop2 output common mode against VCM (at most 10 mV) | 2.06 -> 1.34 mV | 2.42 -> 1.56 mV | 1.33 -> 1.16 mV |
| OTA2's DC gain (ota_gain, gain2_db; before, OTA1's) | 62.9 -> 68.6 dB | 62.7 -> 67.8 dB | 60.6 -> 68.1 dB |
| integ2_coef k_s (drawn 2.8) | 2.7911 -> 2.7992 | 2.7698 -> 2.7719 | 2.7884 -> 2.8001 |
| integ2_coef k_f (drawn 0.35, at least 0.3325) | 0.34972 -> 0.35038 | 0.34233 -> 0.34172 | 0.35614 -> 0.35684 |
| integ2_coef fit residue, resid_mv | 0.0359 -> 0.0226 mV | 0.2978 -> 0.0418 mV | 0.0706 -> 0.0265 mV |
| integ2_coef code level off its line, dac2_inl_mv | 0.0486 -> 0.0393 mV | 0.8926 -> 0.0949 mV | 0.0182 -> 0.0049 mV |
| integ2's largest step 40 ns into P2, settle2 err_pct | 0.0198 -> 0.0155 % FS | 1.3886 -> 1.0076 % FS | 0.0336 -> 0.0005 % FS |
| integ1's settling with integ2 on u1, settle err_pct (at most 0.1) | 0.0302 -> 0.0266 % FS | 0.0109 -> 0.0186 % FS | 0.0340 -> 0.0324 % FS |
| bias within 2 % after release, startup settle_us (at most 2) | 0.139 -> 0.325 us | 0.245 -> 0.429 us | 0.132 -> 0.224 us |

The wider switches alone (commit bece32b, OTA2 already cut, against 11453cf) took ss_cold's k_s
from 2.7225 to 2.7719, its residue from 0.396 to 0.042 mV and settle2 from 3.87 to 1.01 % FS, and
moved the settle bench's u1 error by at most 0.0007 % FS: their kick on u1 is small. Cf2's own
P1 switches, 67.4 kohm into 37 fF (2.5 ns) at ss_cold at 0.42 um, are now 0.6 um wide, 44.0 kohm
and 1.6 ns; at ss_cold k_f read 0.341715 against 0.341717, integ2_coef's residue 0.029 against
0.042 mV, and settle2 1.0128 % FS against 1.0076 (`signoff sim signoff/scarp.toml integ2_coef
settle2 --corner ss_cold --samples 0` on commit 718e125 with the wider switches in place, against the CI run of
f1f5603 and commit c8e36d2). The whole
circuit at tt and +0.5 FS drew 0.9614 mW after the change (`signoff sim signoff/scarp.toml dc
--corner tt --samples 0 --at dcin=0.5`, commit 0e7b8ff), against 1.215 mW.

The model takes OTA2's gain (mu2, from ota_gain) and integ2's settling (settle2, from its own
deck) on their own. The model bench runs each sweep of its runs without mismatch a second time
with stage 2 ideal (integ2's drawn ratios, OTA2 of infinite gain and complete settling, no
stage-2 comparator offset) and prints the loss; the own row stage2_loss holds it to at most
0.5 dB at every corner. The row reads the loss averaged over the sweep's ten amplitudes: the
difference of the two peaks alone carries about 0.3 dB of chance (the 64 records of one
amplitude read about 57.8 to 63.8 dB each), and read -0.27, +0.36 and -0.22 dB at tt, ss_cold and
ff_hot for this design (model bench at commit 0e7b8ff). OTA2's current cut about seven times
further (tests/faults/ota2_deep_cut.patch, applied to a copy) moved that peak loss only within its
chance (-0.09, -0.24, +0.67 dB), for the reason above: OTA2's gain rose to 71 dB, and its 12 to 26 %
settling shortfall is common to integ2's branches. The cut moves integ2's feedback coefficient
instead (k_f 0.2964 / 0.2559 / 0.3220), so the planted fault ota2_deep_cut is held to
stage2_feedback; a cut of OTA2's gain does move the loss (0.41 dB averaged with OTA2 at 40 dB, in a
scratch run of the model bench's sweeps on the parameters of the CI run of ae7f986).

In the CI run of 485c9a0 the loss row read -0.112 / -0.023 / +0.166 dB at tt / ss_cold / ff_hot
(the peak loss -0.001 / +0.179 / -0.182 dB), the model's peak SNDR without mismatch 63.40 / 63.21 /
64.74 dB and the power at +0.5 FS 0.9615 / 0.6400 / 1.4527 mW, so the Schreier figure of merit,
peak SNDR + 10 log10(312.5 kHz / power), is 148.5 / 150.1 / 148.1 dB (148.7 / 150.2 / 148.1 dB in
the CI run of f1f5603, with the loss -0.185 / -0.050 / +0.311 dB; with OTA2 at OTA1's current,
CI run of ae7f986: 63.86 dB and 1.215 mW at tt, 148.0 dB).

### The start state

A mismatch sample's DC reading at zero input had moved with the operating point a run started from
(sample 4 at tt: +0.128 against -0.434 % FS, at commit 38d7807; Design failures). At commit 3728865,
the present cells, sample 4 at 0 FS reads -0.3158 % FS from the decks' operating point, from two
operating points found by transients alone (1 ns steps over 1 us, 100 ns steps over 10 us), with
every comparator latch preset low or high, and with the integrators' outputs pulled to 0.74 or 1.5 V
until 10 ns before the release; pulled to 1.5 V until 2.0 us into the reset it reads -0.3371 % FS,
within the plan's 0.1 % FS (hand runs of that sample's deck from the CI run of ae7f986, with its run
folder's .spiceinit). The codes held before VALID are the comparators' output latches as the
operating point left them; the enable one clock before the integrators' release overwrites them. The
one node that the reset does not set is the integrators' output common mode: RST ties the CMFB's
control to VBCM, so the common-mode loop is open through reset, and the outputs sit where the
currents leave them (0.742 V in sample 4 against VCM 0.9 V), which the common-mode loop corrects
within about 0.7 us of the release. The own row dc_start_state holds the DC means of two start
states that differ only before the release (every comparator latch held low, then high, by .ic at
the operating point) within 0.1 % FS at tt and zero input: the dc run there without mismatch, which
the transfer row dc_transfer_tt reads too, converts from both (the low one is its record). It runs
without mismatch, since a row cannot pick one sample, and it read 0 (both -0.00064 FS) at commit
28f7c7b and 0 (both -0.00043 FS) in the CI run of 485c9a0. The row has not been shown to fail on a
cause, since none was reproduced. One candidate does not move it: with the integrators released one
CLK period before the comparators are enabled (the planted fault enables_exchanged, whose first
integration uses the codes held from before the release), both start states read -0.00043 FS, a gap
of 0 (`signoff sim signoff/scarp.toml dc --corner tt --samples 0 --at dcin=0.0` on a patched copy of
commit e6bbae9), so those first integrations do not reach the weighted mean after VALID. That fault
is held to clkgen's own deck (row release_order). The cause of the earlier pair at commit 38d7807
was not found again: hand runs without the run folder's .spiceinit (which sets ngbehavior=hsa)
simulate a different sample (OTA1's offset +1.0 against -1.9 mV, +0.085 % FS), which may be how it
arose.

### The model

model/scarp_model.sv holds both integrators, each on its own output u as
u[n+1] = beta u[n] + alpha (vin - vref v) with alpha = G/(1 + mu(1 + G)) and
beta = (1 + mu)/(1 + mu(1 + G)), integ2's three branches over 1 + mu(1 + G2tot), with the settling
shortfall, the seven flash offsets and the stage-2 comparator's, the DAC units' errors and the
reference at the pins; model/model_tb.sv runs it with the cancellation network's RTL. The model
bench (scripts/model_bench.tcl) runs the block decks at its corner and seed with the bench's
netlist (ota_gain for mu, settle for the settling, offset and offset2 for the comparators, units
for the DAC units, integ2_coef for integ2's coefficients with their signs and for the reference
through the pin impedances), writes the parameter file, and sweeps a 107.4 kHz sine from -12 dBFS
to full scale, 64 records of 1024 clocks at each amplitude, each read with the Hann window and bins
of the measurement code and their powers pooled. The dc bench runs the model at its own corner and
input with the reference it measured. tests/model.test holds the model to the loop's equations
clock by clock, to the ideal loop's SQNR, and to its parameter file.

The model runs about 20800 clocks a second in the CI run above (model bench at tt without mismatch, Icarus, one
core), against 1.9 to 3.0 s a clock for the transistor dc bench in the same run: about
49000 times faster.

### Transistor sine

`make sine` runs the whole circuit on transistors, with the extracted integ1, for 1024 clocks of a
0.7 FS (-3.1 dBFS) sine at 107.4 kHz (11 cycles in the record), read with the Hann window of the
measurement code. At commit 999fdea (70 minutes on a shared machine; the circuits are those of
ff2637b) it read:

| corner | SNDR | time | model, same record | model, 64 records pooled |
|---|---|---|---|---|
| tt | 61.95 dB | 3.58 s a clock | 62.43 dB | 59.71 dB | |
| ss_cold | 61.87 dB | 3.96 s a clock | 65.11 dB | 60.17 dB | |
| ff_hot | 59.88 dB | 3.38 s a clock | 60.90 dB | 61.26 dB | |

Every corner meets the specification's 54 dB. The model's columns come from
`tclsh scripts/model_sine.tcl` with the parameters that the CI run's dc bench wrote at +0.5 FS at
each corner (no mismatch, as the sine). Single 1024-clock records scatter by several dB over start
phases (the model's 64 records at tt span 57.07 to 64.60 dB), and the simulator's settings alone move
the transistor sine by about 1.3 dB (below), so these records show no mechanism that the model
lacks to within about 2 dB (the datasheet, "The model beside the transistor sine").

Both ff_hot records of that circuit read below an ideal loop (59.05 dB at 0.85 FS on bin 17,
59.88 dB at 0.7 FS on bin 11), so `make sine` now also runs ff_hot at four more start phases of the
same sine (72, 144, 216 and 288 degrees at t = 0; long/sine.toml, row sine_sndr_phases), seven runs
side by side. The model's records at the same phases and amplitude, with the parameters that the
dc bench wrote at +0.5 FS without mismatch in the CI run of f1f5603 (`tclsh
scripts/model_sine.tcl build/signoff/scarp/spec/dc/CORNER_dcin_0.5/model.params 0.7 11 PHASE`):

| corner, phase | model, the same record | model, 64 records pooled | model, range of single records |
|---|---|---|---|
| ff_hot, 0 deg | 63.00 dB | 60.89 dB | 57.28 to 66.01 dB |
| ff_hot, 72 deg | 64.80 dB | 60.56 dB | 57.85 to 64.85 dB |
| ff_hot, 144 deg | 59.28 dB | 59.02 dB | 56.72 to 62.11 dB |
| ff_hot, 216 deg | 58.76 dB | 60.76 dB | 57.25 to 64.90 dB |
| ff_hot, 288 deg | 62.76 dB | 62.26 dB | 60.44 to 64.02 dB |
| tt, 0 deg | 63.01 dB | 59.58 dB | 55.01 to 63.38 dB |
| ss_cold, 0 deg | 59.49 dB | 59.78 dB | 56.57 to 63.80 dB |

The model's five ff_hot records at those phases average 61.72 dB. The transistors' records of
`make sine` at commit c8e36d2 (OTA2 at its own current, the cells of f1f5603; in /tmp/sine_B,
seven runs side by side on eight cores, started at 08:54 UTC on 2026-12-25):

| corner, phase | transistors | time | model, the same record |
|---|---|---|---|
| ff_hot, 0 deg | 61.64 dB | 5.70 s a clock | 63.00 dB |
| ff_hot, 72 deg | 59.69 dB | 5.72 s a clock | 64.80 dB |
| ff_hot, 144 deg | 62.33 dB | 5.68 s a clock | 59.28 dB |
| ff_hot, 216 deg | 60.70 dB | 5.46 s a clock | 58.76 dB |
| ff_hot, 288 deg | 62.04 dB | 5.72 s a clock | 62.76 dB |
| tt, 0 deg | 61.92 dB | 5.94 s a clock | 63.01 dB |
| ss_cold, 0 deg | 59.01 dB | 7.57 s a clock | 59.49 dB |

At ff_hot the transistors' five records average 61.28 dB against the model's 61.72 dB at the
same phases and amplitude, 0.44 dB apart, within the 1 dB that would call for a mechanism the
model lacks; record by record they differ by up to 5.1 dB either way (72 and 144 degrees), the
scatter of single 1024-clock records. The earlier pair at ff_hot (59.05 and 59.88 dB, earlier
circuits with OTA2 at OTA1's current) reads as two such records on the low side; D10 is closed by
these runs. Every record meets the specification's 54 dB (`make sine`, build/sine/table.md of that
run: worst 59.01 dB at ss_cold, 59.69 dB among the ff_hot phases); at tt and ss_cold the transistor
record lies 1.09 and 0.48 dB below the model's same record. The times are those of seven runs side
by side on eight cores; ss_cold's last 28 minutes ran beside CI runs, at a lower priority.

### Accuracy of the simulator settings

`make accuracy` runs the same decks with tighter settings. The settle deck at ss_cold with reltol
1e-5 instead of 1e-4 and a 0.05 ns step limit instead of 0.2 ns reads 0.0771 % FS against 0.0776 %;
the loop1 deck at ss_cold with reltol 1e-5 and 200 points a decade instead of 40 reads 109.45 deg
against 109.42 deg of differential phase margin (both at commit 3ff9d8f, before OTA1's input pair
and the comparators changed, the steps of `make accuracy` run one by one). The 1024-clock sine at
tt with the truncation tolerance factor 2 instead of 7 (long/accuracy.toml, `signoff sim
long/accuracy.toml sine` at commit 3ff9d8f, 4.66 s a clock) read 60.98 dB against the 62.29 dB of
`make sine` at that commit, so the settings move the sine's SNDR by about 1.3 dB, and the
transistor sines above carry at least that uncertainty. `make accuracy` has not been run since.

### Crossings

The crossings outside CI (slow and cold, fast and hot at low supply, passives against
transistors) are in the Crossings document of doc/: every block's bench and the dc bench at -0.5
and +0.5 FS at six crossings, run by `make crossings` (two jobs) at commit ae7f986, the present
circuit, in a clean clone in /tmp/cross_N with an empty HOME, from 22:42 to 01:05 UTC on
2026-12-24/25 (143 minutes, 252 minutes of CPU, beside the CI run of ae7f986). Every held row is
met at every crossing. The worst flash trip-point error without mismatch is 4.80 mV (ff, 1.98 V,
105 C, high res and cap; at most 5 mV); the worst DC mean 0.234 % FS (ff, 1.62 V, 105 C, low res
and cap, at -0.5 FS); the whole circuit's smallest decision margin 2.604 ns (ff, 1.98 V, 105 C,
high res and cap); the first integrator's settling at most 0.0375 % FS and its supply rejection at
least 61.3 dB; the slowest decision 3.23 ns (ss, 1.62 V, -40 C, low res and cap). The table holds
decision_margin to the sign-off's 1 ns: long/crossings.toml held it at 0 ns when the runs were
made, and the table was written again from the same logs after the limit was raised (the limit
does not enter the runs). The window bench and the level shifter's bench are not in `make
crossings`; they run at the sign-off corners with each supply split in CI.

### Size and speed

The whole circuit has 1042 MOSFETs (counted from the dc deck's netlist at commit 0d6ef1c, the
sc_hd cells' transistors and the logic's eight input gates included; the same count gives 882 at
commit eaccbc1), against the plan's budget of 700: the level shifters, the decision flags and
their latch in clkgen added 160. On one core the dc deck runs 1.9 to 3.0 s a clock in the
CI run above (gear integration, truncation tolerance factor 7); gear at ngspice's own tolerance
for a deck with d_cosim took about 13 s a clock (Design failures, "Whole circuit at 13 s a clock
under gear at the d_cosim tolerance"); in the CI run of 47c9c0a it ran 4 to 6 s a clock, with eight
runs side by side. The CI run of 47c9c0a took 97 minutes and 643 minutes of CPU on eight cores (the
spec check 80 minutes, the faults check 13). The CI run of ae7f986 took 114 minutes and 668 minutes of CPU on eight cores (the spec
check 100 minutes, the faults check 10), sharing the machine with two jobs of `make crossings`. The CI run of ff2637b took 56 minutes on eight cores,
against the specification's aim of 30: the spec check about 32 minutes, dominated by the
15 whole-circuit dc runs (5 to 6 minutes each, plus about 2 minutes of block runs for the model in
each run without mismatch) and the 18 model-bench runs (about 2.5 minutes each), and the faults
check about 22 minutes, since signoff runs each fault's row with one job (the
tracking fault's three dc runs set it). The two-core time has not been measured since commit
3ff9d8f (91 minutes then, without the model).

**CI in core-minutes.** The plan's budget is at most 300 core-minutes and 45 minutes on eight
cores (200 as the aim); it is not met, and stands on the pending list (ci_core_minutes). `.ci/run`
polls /proc beside the sign-off (scripts/cpu_monitor.tcl, every 250 ms) and prints the
core-minutes of each bench's runs, the sum of their processes' user and system time, with its own
`times` at the end. The clean-clone CI run of commit 485c9a0 (Results) took 61.0 minutes and 448
minutes of CPU (user and system) on eight cores; its monitor counted 445.1 core-minutes in the
sign-off's processes, against 605.4 in the CI run of f1f5603 (106.8 minutes, seven sines beside it
for its first 50 minutes):

| bench | runs | core-minutes, 485c9a0 | f1f5603 |
|---|---|---|---|
| dc (18 runs, the one at tt and 0 FS converting from two start states; the model's block decks in the 6 at +-0.5 FS) | 18 | 207.82 | 269.95 (19 runs) |
| psrr | 60 | 78.79 | 101.28 |
| model (7 block decks and 10 or 20 sweeps a run) | 18 | 69.71 | 129.72 |
| window | 6 | 53.77 | 55.58 |
| offset | 23 | 14.33 | 14.47 |
| settle, integ1's configuration and scarp's | 3 + 3 | 4.59 | 11.54 |
| faults: enables_exchanged (clkgen, was a wake-up dc run), ota2_deep_cut and stage2_sign_coef (integ2_coef), bias_startup, logic_stage2_sign | 15 | 6.12 | 17.00 |
| integ2_coef, flow, clkgen, pd, noise, startup, loop1, loop2, lvlshift, logic, integ1's fault and DRC, and the cells' extractions | about 340 | 9.99 | 5.9 |

What changed between the two: the model's block decks and its two sweeps of an amplitude ran side
by side, seven and two processes in each run folder, so that eight jobs put up to about fifty
simulators on eight cores; they now run one after another (the model's sweep ran 10791 clocks a
second in the CI run of f1f5603, 20633 at tt one at a time beside seven other simulations, commit
e6bbae9). The settle deck steps at most 0.5 ns instead of 0.2 ns (within 1 % of the finer steps at
every corner, benches/settle.sp); the wake-up enables fault runs on clkgen's deck instead of a
wake-up conversion; the start-state row reads the typical run at 0 FS instead of a run of its
own; and no sines ran beside it. What is left is the whole-circuit conversions: 20 of them (the
wake-up runs 176 clocks), 4.0 to 5.4 s a clock in this run, against 2.64 s a clock alone on the
idle machine (the run at tt and +0.5 FS of that CI run, 359 s of CPU for 136 clocks against
552 s in CI), so that they alone hold about 120 core-minutes even one at a time; psrr's 60 runs,
73 % of each in the 14 clocks before the tones (the psrr deck of the CI run of f1f5603 at tt,
sample 1: 71 s of CPU to the end of the clocks against 97 s in all, beside seven other
simulations); and the window bench's 6 runs of seven transients each.
One core alone, at tt without mismatch, before and after the cheaper decks of an earlier landing
(`/usr/bin/time signoff sim signoff/scarp.toml BENCH --corner tt --samples 0`, commit 3728865
before and the decks of commit 82cfb69 after; the model bench at commit 5c19806):

| bench | runs in CI | CPU a run alone, before | after | what changed |
|---|---|---|---|---|
| dc (whole circuit, 136 clocks) | 18, one of which converts twice | about 160 s, plus the model's block decks in the 6 runs at +-0.5 FS | same | nothing: the whole circuit's clocks are the rows' |
| model | 18 | 265 s of block decks and about 50 s of sweep | about 190 s of block decks, a second sweep without mismatch | cheaper decks; settle2; the ideal sweep |
| psrr | 60 | 82 s | 69 s | KLU; the ten clocks before the tones are 95 % of it |
| window | 6 | 599 s | 457 s | the bisection's six transients without the timed run's 0.5 ns step limit; KLU |
| settle | 3, and in 24 model and dc runs | 175 s | 84 s | PD low from the start and a 50 ns enable clock before the 0.5 us sampling phase; KLU |
| offset | 23, and in 24 | 49 s | 34 s | the same grid searched from the threshold outward, 7 transients instead of 9 |
| integ2_coef | 3, and in 24; 6 in the faults | 52 s | 35 s | KLU |
| offset2 | in 24 | 16.5 s | 12.4 s | the same outward search, 7 transients instead of 10 |

PD must be held high until AVDD and DVDD are both valid: the wake-up counter and the code
pipeline are reset only by PD. The bias start-up watches the bias current whenever PD is low, so
a supply dip during conversion restarts it by itself.

## Use

The project needs the machine's EDA tools on PATH: ngspice (with d_cosim and Icarus Verilog's
libvvp), xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD and the OpenROAD flow
scripts under `$FLOW_HOME` (default /opt/orfs/flow), Tcl 8.6 with tcllib, and `signoff`, the
sign-off command, with the SKY130 kit under `$PDK_ROOT` (default /opt/pdk). Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and convert a DC input of half full scale on the whole circuit at typical:

    make dc

It runs the whole circuit without mismatch (and a second time after a power-down, for the
wake-up rows), then the real-number model at the same corner and input, and prints every row that
reads the dc bench. `make model` runs the model bench at typical without mismatch: its block
decks, then the amplitude sweep. `make flow` takes the cancellation network through the kit's
stock OpenROAD flow as the flow bench does, in build/flow.

Run the tests of the measurement code, the model, the logic bench's script, the benches' ngspice
runner, the crossings' limits against the sign-off's and CI's CPU monitor:

    make test

`make signoff` runs the whole sign-off, as CI does after building from source (`.ci/run`).
Outside CI, `make sine` (seven runs of 100 to 135 minutes each, side by side on eight cores), `make crossings` and `make accuracy`
(several hours) make the long runs of the Results; `make plots PYTHON=...` redraws the datasheet's
plots from a whole sign-off run and `make sine`, with a Python that has numpy and matplotlib.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota, cmfb, integ1 and integ1_array, integ2, strongarm, flash, clkgen, lvlshift, dacdrv |
| xschem/ | the top-level schematic scarp.sch and the block symbols |
| layout/ | the Magic script that draws integ1 (`make layout`) and the script of its picture |
| long/ | configurations outside CI: the crossings (`make crossings`), the transistor sine (`make sine`) and the tighter-tolerance sine of `make accuracy` |
| rtl/ | the cancellation network and wake-up sequencer, scarp_cancel.sv |
| model/ | the real-number model of both integrators and quantisers, scarp_model.sv, and its bench with the RTL, model_tb.sv |
| flow/ | the OpenROAD flow's configuration and constraints of the cancellation network, and its slack report |
| benches/ | ngspice decks of every bench (the model's block decks among them), the d_cosim wrapper of the logic, the bench sources, and the logic's self-checking and reset benches |
| scripts/ | Tcl measurement code (measure.tcl), the command benches (dc, model, logic, flow) and their common parts (bench.tcl, params.tcl for the model's block runs, model.tcl), and CI's CPU monitor (cpu_monitor.tcl) |
| tests/ | tcltest cases of the measurement code, the model, the logic bench's script, the benches' ngspice runner, the crossings' limits and the CPU monitor; tests/cases holds their small inputs, stand-in processes and the deliberate test bugs of the model's tests; tests/faults the planted faults |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc/ | the datasheet and its plots (written by plots.py), the design review table, the notes on design failures, the crossings table and the layout picture |
