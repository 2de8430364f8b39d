Design review of the plan
=========================

The plan was reviewed twice before and while the first circuits were drawn up. The first round
found R1 to R9; a second reading of the plan and the specification found W1 and W2. Every case
below was worked by hand from the plan; the column on the right names the run or test that now
shows it, or the part that is not built yet. Severity: high means a binding row fails on a good
circuit or a wrong code is flagged valid; medium means a figure is misread.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R1
     - The flash latches at the start of P1 while the 700 fF of Cs2a loads u1, so a dip of 10 to
       30 % drives g*E1 to 0.95 to 1.4 and overloads stage 2.
     - high
     - CK_CMP rises as P2 falls and both comparator banks decide before P1D rises; stage-2 arrays
       on 20 fF units (Cs2a is 280 fF a side).
     - clkgen bench (decision gap at ss_cold), dc bench (decision margin at every corner)
   * - R2
     - The model equation on w = u/G applies G twice, so E1 no longer cancels and a good circuit
       reads 47 dB.
     - high
     - The model is written on u: u[n+1] = beta*u[n] + alpha*VREF*(x - v).
     - tests/model.test: the model follows the loop's equations, written apart on w, clock by
       clock (ideal, and with every error term); the ideal loop's pooled SQNR at -2 dBFS lies in
       the architecture's 59 to 66 dB; copies with alpha and beta exchanged, or G applied twice,
       fail the clock-by-clock comparison
   * - R3
     - A coherent 1024-clock record read with a rectangular window lets the end step of the shaped
       noise into the band: an ideal loop reads 43 dB in 40 % of start phases.
     - high
     - Hann window, signal bins fin +-2, noise bins 2 to 32 less those.
     - tcltest: synthetic stream of known SNDR, which fails without the window
   * - R4
     - PSRR and loop benches as AC analyses with P2 held leave the summing and CMFB nodes to gmin,
       so the operating point saturates OTA1; VIN is open in P2; breaking at the inputs leaves the
       CM loop closed.
     - high
     - PSRR from a transient with P2 held, supply tone and then an antiphase reference tone;
       loop benches with 1 GH across each Ci and the CM loop broken at VCMFB.
     - psrr, loop1 and loop2 benches; each loop bench prints its output common mode
   * - R5
     - A 14 kohm ladder draws 57 uA through the 50 ohm reference pins and lowers the on-chip
       reference by 0.7 %, using up a third of the DC rows before any circuit error.
     - high
     - Ladder of about 80 kohm, VCM decoupling sized for the 20 kohm midpoint; the model takes VREF
       from the pins.
     - dc bench prints the on-chip V(REFP) - V(REFN) and gives it to its model run; the model
       bench takes it from the integ2_coef deck's run through the pin impedances; offset bench
       prints the ladder current
   * - R6
     - The integrators run while bias, VCM and CMFB still start, and PD is asynchronous, so VALID
       at 32 clocks can flag codes from an integrator still recovering from clipping.
     - high
     - RSTI holds integrators, CMFB and CK_CMP until 20 clocks after the synchronised release;
       benches release PD off any clock edge.
     - dc_transfer_tt at -0.875 and +0.875 FS; logic bench: RSTI and VALID checked for 12
       releases of PD, 3 ps either side of a rising and of a falling CLK edge among them
   * - R7
     - An armed start-up injects about 12 uA in power-down at ff_hot; one that disarms itself and
       is not re-armed never starts the core at a second release.
     - high
     - PD cuts the start-up injection and re-arms it.
     - startup bench (second release), pd bench, planted start-up fault
   * - R8
     - Flash offsets of a quarter LSB give g*E1 = 0.86 at g = 4, not 0.72.
     - medium
     - Worst flash offset at most 15 mV; G2 = 0.35; g = 5 only with a smaller worst offset.
     - offset bench with fixed-seed mismatch: 17.52 mV worst of 20 samples at tt, on the pending
       list (CI run of commit 60f7314); without mismatch every corner and crossing within 4.8 mV
       (make crossings at commit 96ce69e); the model bench prints the largest |g*E1| (s_max) at
       its peak amplitude
   * - R9
     - About 900 MOSFETs and 400 time points a clock make a 1024-clock transistor sine take 40 to
       90 minutes.
     - medium
     - At most 700 MOSFETs, one dacdrv for both arrays, codes and currents saved only; the
       transistor sine is a make target.
     - seconds per clock at tt, recorded in the README
   * - W1
     - A supply dip with PD low, or a power-up with PD already low, can leave the beta multiplier
       at zero current, and the wake-up counter in any state, so VALID can be high with no bias.
     - high
     - The start-up watches the bias current whenever PD is low, not only after a release. PD must
       be held high until both supplies are valid, which resets the logic (a rule of the
       datasheet's operating conditions).
     - startup bench: supply dip with PD low (dip_us)
   * - W2
     - After a power-down during overload the comparator latches hold the old code; if the first
       integration after wake-up uses it, stage 1 starts near twice full scale and VALID rises while
       stage 2 is still saturated.
     - high
     - clkgen enables CK_CMP one falling edge after RSTI falls and releases the integrators one
       clock later, so the first integration uses codes decided with both integrators at zero.
     - dc bench with wake = 1: -0.97 FS, power-down, +0.97 FS, release (wake_overload row)

Review of the first landing
===========================

The whole circuit at typical was reviewed after it landed, with runs the benches do not make (a
1024-clock transistor sine at two corners and a DC input at a crossing). The cases it found:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - D1
     - Settling 0.069 % FS at ss_cold on the schematic, about 0.098 % with first extraction
       estimates, against 0.1 % on the extracted layout.
     - high
     - A quarter more OTA current; tight tolerances in the settle bench; later OTA1's input pair
       at 40/1 (for its offset, with more gm) and shorter comparator kick dummies (less load).
     - settle bench on the schematic (0.019 %) and on the extracted integ1 (0.0776 % at ss_cold,
       `signoff sim signoff/scarp.toml settle --corner ss_cold` at commit 3ff9d8f; 0.034 % at
       ff_hot and 0.011 % at ss_cold in the CI run of commit 60f7314)
   * - D2
     - PD from DVDD drives AVDD PMOS gates in the bias: 5.4 uA in power-down with AVDD 1.98 V and
       DVDD 1.62 V at ff_hot.
     - high
     - High-Vt PMOS on PD and on CK_CMP; latch drivers in dacdrv with NMOS inputs.
     - own rows pd_current_cross and pd_dvdd_cross; the codes into the logic and the test pins
       stay open (pending list, domains)
   * - D3
     - No DC row sees the second stage: with its sign reversed every DC row stays under 0.26 % FS.
     - high
     - An own row on the transistor records, stage2_tracking: the spread of the running sum of
       g (w1 - v1) - v2 over the 96 clocks after valid, from u1 sampled at the end of P1 and the
       codes, at most 12 (a stage 2 that follows the first stage's error keeps it near its own
       state; a stuck one ramps). The interstage coefficients of integ2, signs included, are
       measured by the integ2_coef deck and are the model's parameters.
     - row stage2_tracking at every corner at +0.5 FS (2.5 to 2.7); planted fault stage2_sign
       (Cf2's controls exchanged between the sides of integ2), which fails stage2_tracking (94.1
       to 96.3) and the model's row without mismatch, sndr_peak_nominal (50.6 to 51.6 dB against
       63.6 to 64.3 dB as built), in the CI run of commit ff2637b; in a patched copy dc_mean still
       read 0.134 % FS at tt, +0.5 FS. The faults check now holds the patch to the model's row and
       to integ2's feedback coefficient on its own deck (row stage2_feedback, k_f at least 0.3325:
       -0.3498 with the patch at tt), since three whole-circuit runs in a row no longer fit CI
   * - D4
     - The wake-from-overload row reads a weighted mean that moves only to 0.3 to 0.4 % FS when
       the first codes are wrong.
     - medium
     - An own row, wake_first_codes, on the wake_overload run: the codes from VALID on at a stage-1
       end code with no stage-2 step, unweighted, at most 4. Releasing the integrators together
       with the comparators turned out harmless here, because the comparator clock's enable gives
       a decision on the zero state before that edge's P2 (Design failures, "Wake-up: the
       integrators released with the comparators"); the planted fault is the slip that defeats
       it.
     - row wake_first_codes (0 as built); planted fault enables_exchanged (the integrators' reset
       and the comparator clock's enable take each other's flop), which reads 25 in the CI run of
       commit ff2637b, and 0.0724 % FS on the weighted mean (patched copy)
   * - D5
     - `make dc` ends in Error 1 on a clean clone because model_agreement has no figure.
     - low
     - The dc bench runs the model at its corner and input and prints gap_pct; `make dc` runs
       without mismatch samples.
     - a clean clone: `make dc` exits 0 (README, Use)
   * - D6
     - The top-level schematic and symbols were written by a script; `make sine` did nothing; the
       loop benches copied the arrays; two document folders.
     - low
     - Hand-kept schematic in signal-flow order; `make sine` runs long/sine.toml; integ1_array and
       integ2_array serve the cells and the loop benches; one doc/ folder.
     - loop1 and loop2 at ss_cold give the figures of the copies (108.6 and 108.2 deg)
   * - D7
     - The phases kept switching in power-down: 16.7 uA on DVDD and 2.65 uA from REFP at ff_hot.
     - medium
     - clkgen holds its clock while RSTI is high, so the phases rest in P1 with the DAC open.
     - own rows pd_dvdd, pd_refp, pd_refn; every pin's current in the README
   * - D8
     - Trapezoidal integration at a loosened truncation tolerance upset the sc_hd flops at ff and
       105 C: release on the wrong edge and one-clock resets mid-run; a sine read 50 dB at ff_hot.
     - high
     - Gear integration in every whole-circuit deck, with the truncation tolerance factor
       xtrtol=7 (ngspice's own tolerance for a deck with d_cosim gave the same dc figures at four
       times the time, so CI did not finish).
     - own dc rows release_edge and integ_resets at every corner; `make sine` at every corner
       (README); `make accuracy` for how far a tighter tolerance moves the sine

Found in drawing integ1
=======================

Cases that the first extraction of the drawn integ1 showed in the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - L1
     - P1D, two inverters behind P1, fell before the extracted P1 line, so the input switches
       opened while the top-plate switches conducted: a 2.5 % gain error, 2.08 % FS at ff_hot
       against 1 % (Design failures, "Input switches opening before the top-plate
       switches").
     - high
     - P1D's delay chain starts from the driven P1 line; P2D falls only after the P2 line; inv_4
       phase drivers; the phase pairs shielded from each other.
     - own dc rows sampling_order and dac_order at every corner; dc_mean
   * - L2
     - A column of dummy capacitors floated; LVS passed because netgen drops a capacitor with
       both plates on one net.
     - medium
     - The ring's row lines reach the last column's contact side.
     - whole-circuit operating point (it fell back to a transient one); all 30 dummies extract
       on AVSS

Review of the plan beyond the specification, and of the third landing
=====================================================================

The plan for the drawn macro (packages 4 to 7) was read against the specification, the earlier
findings and the project's cells and results (E1 to E5), and the landing that completed the
specification was reviewed with runs the benches do not make (D9 to D14). Parts that later work
builds name that work; everything else names the run or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - E1
     - CI at 45 minutes on 8 cores is 360 core-minutes, over what 2 cores finish in 120 minutes;
       every dc row with the supplies 0.36 V apart would triple the whole-circuit runs.
     - high
     - CI budgeted in core-minutes; faults aimed at short benches; the domain split judged on the
       level shifter's short bench at every corner and on one dc run each way.
     - the lvlshift bench at every corner with each supply pair (rows lvlshift_delay,
       lvlshift_static; 0.58 to 1.57 ns and at most 0.00038 uA in the CI run of ae7f986); rows
       dc_split_ss and dc_split_ff (0.0759 and 0.0911 % FS, same run); CI's core-minutes a bench
       from its CPU monitor in the README, from the run it quotes; the budget is not met
       (pending ci_core_minutes)
   * - E2
     - Gating OTA2's current cut on single sines rejects a good circuit and passes a lucky one.
     - medium
     - The cut is judged by the model's pooled SNDR against ideal stage-2 parameters, by
       integ2_coef's residues and by integ2's settling; OTA2 runs on its own bias lines at a third
       of OTA1's current.
     - model bench without mismatch at every corner (row stage2_loss, the loss averaged over the
       sweep, at most 0.5 dB; the peak loss printed beside it); integ2_coef and settle2 before and
       after (README, "The second stage at its own current"); the planted cut about seven times
       deeper (fault ota2_deep_cut) moves integ2's feedback coefficient and is caught by
       stage2_feedback, while the model's loss does not resolve it (Design failures, "The
       stage-2 loss and a deeper cut of OTA2")
   * - E3
     - The stock flow would place clkgen and dacdrv as bare gates, losing the MIM-timed gap.
     - high
     - clkgen and dacdrv drawn by their own scripts, with their own analog configurations.
     - not built yet: package 6
   * - E4
     - AVSS and DVSS kept apart inside the macro fails LVS: the p-substrate joins them.
     - high
     - The ground plan is stated: separate pins and metal, joined only through the substrate, no
       deep n-well; the level shifters sit in dacdrv with their NMOS sources on DVSS, so the
       flash holds AVDD devices only.
     - the top schematic's ground note and the cells' comments; LVS of the drawn flash and dacdrv
       comes with their layouts
   * - E5
     - The flash row can pass by a reshuffle of the fixed-seed draws with no fix.
     - medium
     - The flash is judged by its spread over the 140 draws and its error without mismatch
       beside the worst of 20; the offset bench runs once on the unchanged comparator before any
       fix is counted.
     - offset bench (rows flash_offset, flash_offset_nominal and flash_spread: 12.39 mV, 3.24 mV
       and 15.06 mV^2 in the CI run of ae7f986, the spread open); Design failures, "Flash trip
       points: kick-back gain error and mismatch spread"
   * - D9
     - With DVDD 0.36 V above AVDD at ss_cold the decision window shrank from 8.79 to 5.14 ns and
       the whole circuit's decision margin read -0.458 ns in the wake-up run.
     - high
     - Each comparator flags its decision and P1 waits for every flag after its delay, with a
       longer delay as a time-out for a comparator that hangs balanced (Design failures,
       "Decisions past the window with DVDD above AVDD" and "A wait for the decisions that never
       ended").
     - window bench at every corner with each supply pair (row window_margin, at least 1 ns);
       dc rows decision_margin_split_ss, decision_margin_split_ff and decision_margin_wake_split
       (at least 1 ns); in the CI run of ae7f986 the window margins read 1.91 to 2.61 ns with DVDD
       above AVDD and 3.38 to 7.91 ns with AVDD above DVDD, the split dc runs 2.579, 3.278 and
       2.339 ns
   * - D10
     - The ff_hot transistor sines read below the ideal loop while the model pools ff_hot above tt.
     - medium
     - More ff_hot records beside the model's at the same phases.
     - `make sine` (long/sine.toml, rows sine_sndr and sine_sndr_phases): the three corners and
       four more ff_hot start phases, beside `tclsh scripts/model_sine.tcl` at the same phases
       (README, "Transistor sine"): at commit c8e36d2 the five ff_hot transistor records average
       61.28 dB against the model's 61.72 dB at the same phases, 0.44 dB apart, with single
       records 59.69 to 62.33 dB; no mechanism beyond the model's is needed
   * - D11
     - CI cost 436 minutes of CPU, more than 2 cores finish in 120 minutes.
     - high
     - Faults aimed at short benches; the model's block decks only where a row reads them;
       core-minutes recorded.
     - the dc bench runs the model's block decks only with equal supplies and no mismatch at
       +-0.5 FS; the stage-2 sign and OTA2 cut faults are held to integ2_coef's feedback
       coefficient, the wake-up enables fault to clkgen's deck (row release_order); the block
       decks made cheaper and run one after another in their run folder; CI's CPU monitor
       (scripts/cpu_monitor.tcl, tests/cpu.test) gives each bench's core-minutes, in the README
       from the CI run it quotes (445.1 core-minutes and 61.0 minutes in the CI run
       of 485c9a0, 605.4 in that of f1f5603); the 300 core-minute budget is not met and stands on
       the pending list (ci_core_minutes)
   * - D12
     - `make dc` without PDK_ROOT in the environment stopped in Magic on a missing technology file.
     - low
     - The Makefile exports its default PDK_ROOT.
     - a clean clone with PDK_ROOT unset: `make layout` exited 2 before the fix and 0 after it
   * - D13
     - integ2's switches were over the plan's 2 ns for a switch's Ron C at ss_cold: Cs2a's
       16.8 kohm into 280 fF (4.7 ns), Cf2's P1 switches 67.4 kohm into 37 fF (2.5 ns).
     - medium
     - Cs2a's switches 3/0.15 and 4.5/0.35 lvt (5.4 kohm, 1.5 ns), Cf2's P1 switches 0.6 um wide
       (44.0 kohm, 1.6 ns), both at mid-rail at ss_cold.
     - integ2_coef and settle2 at ss_cold before and after (README, "The second stage at its own
       current": with OTA2 cut, k_s 2.7225 to 2.7719, the residue 0.396 to 0.042 mV and then
       0.029 mV with Cf2's switches, settle2 3.87 to 1.01 % FS); the settle bench's u1 moved by at
       most 0.0007 % FS; stage2_feedback 0.3417 at ss_cold in the CI run of 485c9a0
   * - D14
     - A mismatch sample's DC reading at zero input moved with the operating point a run started
       from (+0.128 against -0.434 % FS).
     - medium
     - Not reproduced on the present cells from seven start states; the node the reset leaves
       open is the integrators' output common mode, which does not reach the reading. The DC
       reading is held against the start state by an own row.
     - row dc_start_state: the typical run at 0 FS converts from every comparator latch preset
       low and then high, gap 0 % FS in the CI run of 485c9a0 (at most 0.1); with the planted
       enables fault the gap also read 0 (README, "The start state"), so the row has not been
       shown to fail on a cause
