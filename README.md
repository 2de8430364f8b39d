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

The figures below come from single-bench runs (`signoff sim signoff/scarp.toml BENCH --corner C`)
and from `signoff run signoff/integ1.toml`, all made on 2026-12-23 on the sources of commit a5c655c
or on the working tree just before it. Whole-circuit figures marked "trapezoidal" were made with
the earlier integration settings (trapezoidal, truncation tolerance loosened seven times), before
the change to gear integration; they have not been run again under gear yet. The figures of the
last CI run of the earlier version (about 17 minutes on 8 cores) are in the git history of this
file. Rows marked pending are listed, with their reasons, in `signoff/pending`.

| row of the specification | limit | result | where | from, run |
|---|---|---|---|---|
| first-integrator settling in a 40 ns integration phase | at most 0.1 % FS | 0.0776 % FS | ss_cold | extracted integ1, `signoff run signoff/integ1.toml` |
| same, schematic with tight tolerances | | 0.0188 % FS | ss_cold | schematic, settle bench |
| first-integrator supply rejection at 300 kHz | at least 40 dB (stretch 50) | 63.5 dB | tt, no mismatch | extracted integ1, psrr bench; the 20 samples at every corner not yet seen |
| weighted DC mean at +0.5 FS | at most 1 % FS | 0.0243 % FS | tt | transistors, schematic integ1, trapezoidal |
| power while converting | at most 4 mW | 1.187 mW | tt, 1.8 V, 27 C | same run |
| wake-up from overload, -0.97 to +0.97 FS (W2) | at most 1 % FS | 0.0248 % FS | tt | transistors, trapezoidal |
| power-down analog supply current, clock running | at most 5 uA | 0.0068 uA | ff_hot | transistors, pd bench |
| bias within 2 % after PD release | at most 2 us | 0.243 us | ss_cold | transistors, startup bench |
| phase margin of OTA1, differential / common mode | at least 60 / 45 deg | 108.6 / 94.3 deg | ss_cold | loop1 bench |
| phase margin of OTA2, differential / common mode | at least 60 / 45 deg | 108.2 / 77.2 deg | ss_cold | loop2 bench |
| OTA DC gain | budget 50 dB | 60.8 dB | ss_cold | ota_gain bench |
| peak SNDR, model with extracted parameters | at least 54 dB | pending | | model not built |

The drawn integ1 is 16030 um2 and carries 1365 fF of extracted wiring capacitance
(`signoff run signoff/integ1.toml`, which passed DRC, LVS and its settling row, and caught the
planted layout fault). Its layout is in doc/integ1_layout.png.

Every pin's current in power-down with the clock running, at ff_hot (pd bench, 4 to 6 us after
the start, after the phases have stopped):

| pin | equal supplies | DVDD 1.62 V, AVDD 1.98 V | AVDD 1.62 V, DVDD 1.98 V |
|---|---|---|---|
| AVDD | 0.0068 uA | 0.0075 uA | 0.0067 uA |
| DVDD (logic excluded) | 0.0120 uA | 0.0078 uA | 0.0120 uA |
| REFP | 0.34 nA | 0.97 nA | 0.32 nA |
| REFN | 0.05 nA | 0.86 nA | 0.12 nA |
| VINP, VINN | 0.05, 0.03 nA | 0.08, 0.21 nA | 0.06, 0.04 nA |

The crossings outside CI (slow and cold, fast and hot at low supply, passives against
transistors) are in doc/crossings.md, with their runs and three open misses. The 1024-clock
transistor sine (`make sine`) is built but has not been run under gear integration; under the
earlier settings it read about 61 dB at tt, 60 dB at ss_cold and 50 dB at ff_hot, where the
clock generator's flops misbehaved (the review of the first landing, case D8).

The whole circuit has 805 MOSFETs against a budget of 700. The earlier version ran 2.6 to 3.5 s a
clock on one core under trapezoidal integration; the review of the first landing (case D8) found
gear integration about 1.5 times slower on a 187-clock deck.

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

It converts correctly but ends in make's Error 1 for now, because `signoff sim` counts the
model_agreement row, which has no figure until the dc bench runs the model.

Run the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off, as CI does after building from source (`.ci/run`).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota, cmfb, integ1 and integ1_array, integ2, strongarm, flash, clkgen, dacdrv |
| xschem/ | the top-level schematic scarp.sch and the block symbols |
| layout/ | the Magic script that draws integ1 (`make layout`) and the script of its picture |
| long/ | configurations outside CI: the crossings (`make crossings`) and the transistor sine (`make sine`) |
| rtl/ | the cancellation network and wake-up sequencer, scarp_cancel.sv |
| benches/ | ngspice decks of every bench, the d_cosim wrapper of the logic and the bench sources |
| scripts/ | Tcl measurement code (measure.tcl), the command benches (dc.tcl) and their common parts |
| tests/ | tcltest cases of the measurement code; tests/cases holds their small inputs; tests/faults the planted faults |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc/ | the design review table, the notes on design failures, the crossings table and the layout picture |
