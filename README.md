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

Every figure below comes from one `signoff run signoff/scarp.toml` on the schematic (no layout is
drawn yet), run on 2026-12-23 on this project's sources; the run's table is
`build/signoff/scarp/spec/table.md`. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and
ff_hot (1.98 V, 105 C). Rows marked pending are listed, with their reasons, in `signoff/pending`.

RESULTS_TABLE

The whole circuit has 706 MOSFETs (after repeated mirror units were folded into kit devices with
`mult`); one DC run of 136 clocks at tt took TIMING in the dc bench, about SECONDS s a clock on
one core (dc bench, tt, dcin = 0.5).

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
