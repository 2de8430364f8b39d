# scarp-cascade

scarp-cascade is a SKY130 hard macro that digitises the scaled core-rail sense of a power manager.
It is a fully differential 1-1 MASH delta-sigma modulator: a first stage with a 3-bit flash quantiser
and a 3-bit capacitor DAC, and a 1-bit second stage behind an interstage gain of 4. It runs from a
10 MHz clock at an oversampling ratio of 16 (312.5 kHz band) and aims at 54 dB SNDR. Full scale is
the differential reference V(REFP) - V(REFN) = 0.8 V. The supply is 1.62 to 1.98 V and the
temperature range -40 to 105 C.

```
 VINP/VINN ─► integ1 ──u1──► flash (7 StrongARM, 80 kohm ladder) ──T[6:0]──┐
    (Cs1 = 7 x 50 fF, shared with the DAC)                                  │
        ▲ DAC controls ◄──────────────── dacdrv (sc_hd) ◄───────────────────┤
 u1 ───► integ2 (Cs2a, Cd2, Cf2) ──u2──► strongarm ──V2──────────────────────┤
 CLK ──► clkgen (sc_hd) ──► P1 P1D P2 P2D, CK_CMP, RST                      │
 PD ───► bias (beta multiplier, start-up) ; PD ──► scarp_cancel ◄────────────┘
                                       scarp_cancel ──► Y[6:0], VALID, RSTI
```

The combined output is y = 4(2k[n-1] - 7) + 7(v2[n] - v2[n-1]), where k is the number of ones in
the first-stage thermometer code and v2 = +-1 the second-stage bit; Y = y/28 in units of full scale,
a 7-bit two's-complement code in -42..42. VALID rises on the 32nd rising CLK edge after PD falls.

## Results

Unless a row says otherwise, the figures below come from one CI run (`.ci/run`) of commit 60f7314
on a clean clone in /tmp/ci_E with an empty HOME, on eight cores shared with `make crossings`,
made on 2026-12-24 (30 minutes); it printed `SIGNOFF PASS` for signoff/integ1.toml and
`SIGNOFF OPEN` for signoff/scarp.toml, whose failed rows are all on the pending list: those of the
model and the logic, which are not built yet, and flash_offset, which one mismatch sample misses.
"Extracted" means integ1 as extracted from its layout (capacitance only); the other blocks are
schematics with estimated wire loads. Rows not yet built are listed, with their reasons, in
`signoff/pending`.

| row of the specification | limit | result | where | from |
|---|---|---|---|---|
| first-integrator settling in a 40 ns integration phase | at most 0.1 % FS | 0.034 % FS in both configurations (0.011 % at ss_cold) | ff_hot | extracted integ1, settle bench |
| first-integrator supply rejection at 300 kHz, worst of 20 mismatch samples | at least 40 dB (stretch 50) | 60.2 / 59.5 / 62.3 dB | tt / ss_cold / ff_hot | extracted integ1, psrr bench |
| weighted DC mean at -0.5 and +0.5 FS | at most 1 % FS | 0.125 / 0.076 / 0.134 % FS, worst of the two inputs | tt / ss_cold / ff_hot | transistors, extracted integ1, dc bench |
| weighted DC mean at -0.875, 0 and +0.875 FS | at most 1 % FS | 0.064 to 0.137 % FS | tt | same |
| weighted DC mean at 0 FS, 5 fixed-seed mismatch samples | at most 1 % FS | +0.182, +0.085, +0.240, -0.328, -0.197 % FS (mean -0.004, spread 0.21 % FS) | tt | same, with mismatch |
| power while converting | at most 4 mW | 1.202 mW | tt, 1.8 V, 27 C | dc bench at +0.5 FS |
| wake-up from overload, -0.97 to +0.97 FS (W2) | at most 1 % FS | 0.0855 % FS | tt | dc bench with wake = 1 |
| power-down analog supply current, clock running | at most 5 uA | 0.0084 uA | ff_hot | pd bench |
| bias within 2 % after PD release | at most 2 us | 0.245 us | ss_cold | startup bench |
| phase margin of OTA1, differential / common mode | at least 60 / 45 deg | 95.8 / 93.7 deg | ff_hot / ss_cold | loop1 bench |
| phase margin of OTA2, differential / common mode | at least 60 / 45 deg | 87.1 / 76.0 deg | ff_hot / ss_cold | loop2 bench |
| worst flash trip-point error, 20 mismatch samples | at most 15 mV | missed: 17.52 mV, the samples 4.35 to 17.52 mV, without mismatch 3.2 mV (pending) | tt | offset bench |
| peak SNDR, model with extracted parameters | at least 54 dB | pending | | model not built |

Own rows on the whole circuit hold the sequencing and the switch order at every corner: no
integrator reset after the release, the release within 1.23 ns of a falling CLK edge, the input
switches starting to open 0.34 ns (ff_hot) to 1.08 ns (ss_cold) after the top-plate switches are
off, and P2D, which opens the DAC switches through dacdrv, falling 0.39 to 1.50 ns after P2 is
off (dc bench, same CI run). Without that order
the extracted integ1 read 2.08 % FS at ff_hot (Design failures, "Input switches opening before
the top-plate switches"). The decision gap of the phase
generator is 8.79 ns at ss_cold (at least 5).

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

### Transistor sine

`make sine` runs the whole circuit on transistors, with the extracted integ1, for 1024 clocks of a
0.7 FS (-3.1 dBFS) sine at 107.4 kHz (11 cycles in the record), read with the Hann window of the
measurement code. At commit 3ff9d8f, before OTA1's input pair and the comparators changed
(Design failures, "OTA1's offset at the DC output" and "Flash trip points: kick-back gain error
and mismatch spread"), it read; it has not been run on the present design:

| corner | SNDR | time |
|---|---|---|
| tt | 62.29 dB | 3.51 s a clock |
| ss_cold | 58.38 dB | 4.00 s a clock |
| ff_hot | 58.97 dB | 3.27 s a clock |

Every corner meets the specification's 54 dB. Each figure is one record at one start phase;
the spread of such records over start phases has not been measured on transistors. Under the
earlier trapezoidal settings ff_hot read 50 dB, because the clock generator's flops misbehaved
(the review of the first landing, case D8).

### Accuracy of the simulator settings

`make accuracy` runs the same decks with tighter settings. The settle deck at ss_cold with reltol
1e-5 instead of 1e-4 and a 0.05 ns step limit instead of 0.2 ns reads 0.0771 % FS against 0.0776 %;
the loop1 deck at ss_cold with reltol 1e-5 and 200 points a decade instead of 40 reads 109.45 deg
against 109.42 deg of differential phase margin (both at commit 3ff9d8f, before the changes above, the steps of `make
accuracy` run one by one).
The 1024-clock sine at tt with the truncation tolerance factor 2 instead of 7 (long/accuracy.toml,
`signoff sim long/accuracy.toml sine` at commit 3ff9d8f, 4.66 s a clock) reads 60.98 dB against the
62.29 dB of `make sine`, so the settings move the sine's SNDR by about 1.3 dB, and the transistor
sines above carry at least that uncertainty.

### Crossings

The crossings outside CI (slow and cold, fast and hot at low supply, passives against
transistors) are in the Crossings document of doc/: every block's bench and the dc bench at -0.5 and +0.5 FS at
six crossings, run by `make crossings`: the block benches at commit 96ce69e and the dc bench at
commit 60f7314 (the first pass's dc runs had lost the compiled logic; Design failures,
"Whole-circuit runs that never finished, or never saw VALID"). Every held row is met at every
crossing; the worst flash trip-point error without mismatch is 4.8 mV (ff, 1.98 V, 105 C, high res
and cap), against 16.2 mV at ss, 1.62 V, -40 C with low res and cap before the kick dummies were
shortened.

### Size and speed

The whole circuit has 878 MOSFETs (counted by flattening the netlist of the dc deck at commit
3ff9d8f, the sc_hd cells' transistors included; the later changes resized devices and added
none), against the plan's budget of 700. On one core the dc deck runs 2.6 to 3.7 s a clock in the
CI run above (gear integration, truncation tolerance factor 7, eight cores shared with `make
crossings`); gear at ngspice's own tolerance for a deck with d_cosim took about 13 s a
clock (Design failures, "Whole circuit at 13 s a clock under gear at the d_cosim tolerance").

PD must be held high until AVDD and DVDD are both valid: the wake-up counter and the code
pipeline are reset only by PD. The bias start-up watches the bias current whenever PD is low, so
a supply dip during conversion restarts it by itself.

## Use

The project needs the machine's EDA tools on PATH: ngspice (with d_cosim and Icarus Verilog's
libvvp), xschem, Icarus Verilog, Magic, Netgen, KLayout, Tcl 8.6 with tcllib, and `signoff`, the sign-off command, with the
SKY130 kit under `$PDK_ROOT` (default /opt/pdk). Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and convert a DC input of half full scale on the whole circuit at typical:

    make dc

It runs the whole circuit without mismatch (and a second time after a power-down, for the
wake-up rows), then the real-number model at the same corner and input, and prints every row that
reads the dc bench. `make model` runs the model bench at typical without mismatch: its block
decks, then the amplitude sweep.

Run the tests of the measurement code and of the benches' ngspice runner:

    make test

`make signoff` runs the whole sign-off, as CI does after building from source (`.ci/run`).
Outside CI, `make sine` (about 70 minutes on three cores), `make crossings` and `make accuracy`
(several hours) make the long runs of the Results.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota, cmfb, integ1 and integ1_array, integ2, strongarm, flash, clkgen, dacdrv |
| xschem/ | the top-level schematic scarp.sch and the block symbols |
| layout/ | the Magic script that draws integ1 (`make layout`) and the script of its picture |
| long/ | configurations outside CI: the crossings (`make crossings`), the transistor sine (`make sine`) and the tighter-tolerance sine of `make accuracy` |
| rtl/ | the cancellation network and wake-up sequencer, scarp_cancel.sv |
| benches/ | ngspice decks of every bench, the d_cosim wrapper of the logic and the bench sources |
| scripts/ | Tcl measurement code (measure.tcl), the command benches (dc.tcl) and their common parts |
| tests/ | tcltest cases of the measurement code and of the benches' ngspice runner; tests/cases holds their small inputs and stand-in processes; tests/faults the planted faults |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc/ | the design review table, the notes on design failures, the crossings table and the layout picture |
