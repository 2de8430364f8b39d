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

Every figure below comes from one `signoff run signoff/scarp.toml`, the run of `.ci/run` on a
clean clone of this version, on the schematic with estimated wire loads and junction areas (no
layout is drawn yet, so rows that the specification states on the extracted layout are judged on
the schematic). The run leaves its table in `build/signoff/scarp/spec/table.md`. The corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 105 C). Rows marked pending are listed, with their reasons, in `signoff/pending`.

| row of the specification | limit | worst result | where | from |
|---|---|---|---|---|
| DC transfer at typical, -0.875, 0 and +0.875 FS | at most 1 % FS | 0.0061 % FS | tt, +0.875 FS | transistors |
| weighted DC mean at +-0.5 FS, every corner | at most 1 % FS | 0.0547 % FS | ss_cold, -0.5 FS | transistors |
| first-integrator settling in a 40 ns integration phase | at most 0.1 % FS | 0.0693 % FS | ss_cold | schematic (layout pending) |
| first-integrator supply rejection at 300 kHz, 20 mismatch samples | at least 40 dB (stretch 50) | 57.6 dB | tt, sample 3 | schematic (layout pending) |
| bias within 2 % after PD release, two releases | at most 2 us | 0.239 us | ss_cold | transistors |
| power while converting | at most 4 mW | 1.015 mW | tt, 1.8 V, 27 C | transistors |
| power-down analog supply current, clock running | at most 5 uA | 0.171 uA | ff_hot, 1.98 V, 105 C | transistors |
| phase margin of OTA1, differential / common mode | at least 60 / 45 deg | 98.0 / 95.0 deg | ff_hot / ss_cold | transistors |
| phase margin of OTA2, differential / common mode | at least 60 / 45 deg | 90.3 / 77.2 deg | ff_hot / ss_cold | transistors |
| peak SNDR, model with extracted parameters | at least 54 dB (stretch 60) | pending | | model not built |
| model against transistors, weighted DC mean | at most 0.5 % FS | pending | | model not built |
| logic bench, reset test, OpenROAD flow | none failing, no negative slack | pending | | not built |

The project's own rows, from the design review, in the same run:

| own row | limit | worst result | where |
|---|---|---|---|
| decision gap, fall of P2 to rise of P1D (R1) | at least 5 ns | 6.09 ns | ss_cold |
| latch outputs settled before P1D rises, whole circuit (R1) | at least 0 ns | 1.02 ns | ff_hot, -0.5 FS |
| flash worst trip-point error, 20 mismatch samples (R8) | at most 15 mV | 12.8 mV | tt, sample 1 |
| StrongARM decision at 1 mV overdrive | at most 5 ns | 2.87 ns | ss_cold |
| OTA output common mode against VCM (R4) | at most 10 mV | 1.59 mV | ss_cold |
| bias recovery after a supply dip with PD low (W1) | at most 2 us | 0.255 us | ss_cold |
| wake-up from power-down during overload, -0.97 to +0.97 FS (W2) | at most 1 % FS | 0.025 % FS | tt |

The whole circuit has 802 MOSFETs, of which 296 are in the eight comparators and 264 in the sc_hd
clock generator and DAC drivers, against a budget of 700. In the same run one dc bench run of 136
clocks at tt and 0.5 FS took 419 s, 3.1 s a clock on one core, with ten such runs sharing the 8
cores; the runs at the other inputs and corners took 2.6 to 3.5 s a clock. Both miss the budget of
1.5 s a clock, so the 1024-clock transistor sine is a make target of about an hour, not a CI bench.
A whole `.ci/run` took about 17 minutes on 8 cores.

PD must be held high until AVDD and DVDD are both valid: the wake-up counter and the code
pipeline are reset only by PD. The bias start-up watches the bias current whenever PD is low, so
a supply dip during conversion restarts it by itself.

## Use

The project needs the machine's EDA tools on PATH: ngspice (with d_cosim and Icarus Verilog's
libvvp), xschem, Icarus Verilog, Tcl 8.6 with tcllib, and `signoff`, the sign-off command, with the
SKY130 kit under `$PDK_ROOT` (default /opt/pdk). Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up and convert a DC input of half full scale on the whole circuit at typical:

    make dc

Run the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off, as CI does after building from source (`.ci/run`).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota, cmfb, integ1, integ2, strongarm, flash, clkgen, dacdrv |
| xschem/ | the top-level schematic scarp.sch and the block symbols, both written by xschem/draw.tcl from the cells' port lists |
| rtl/ | the cancellation network and wake-up sequencer, scarp_cancel.sv |
| benches/ | ngspice decks of every bench, the d_cosim wrapper of the logic and the bench sources |
| scripts/ | Tcl measurement code (measure.tcl), the command benches (dc.tcl) and their common parts |
| tests/ | tcltest cases of the measurement code; tests/cases holds their small inputs; tests/faults the planted faults |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc/, docs/ | the design review table and the notes on design failures |
