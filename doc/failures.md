# Design failures

Each entry is a failure met while designing, its cause and its fix.

## PMOS switch length below the lvt minimum
The first netlists used `pfet_01v8_lvt` at L = 0.15 um and ngspice stopped with no model for that
size, because the lvt PMOS starts at L = 0.35 um. Every lvt PMOS switch now uses L = 0.35 um.

## OTA gain of 44 to 46 dB in the first cut
The lvt PMOS top sources ran near Vdsat, where the lvt device has about a fifth of the output
resistance of `pfet_01v8`. Regular PMOS top sources in wide units brought the DC gain to 58 to 62 dB
(ota_gain bench, three corners).

## OTA output common mode 12 to 32 mV off VCM
Single wide OTA devices did not scale exactly from the narrow bias units (the model is width
dependent) and the mirrors ran at unequal Vds. Repeated identical units and cascoded replicas in the
bias brought the error to 1.6 mV or less (loop1 bench).

## Unequal beta-multiplier branches
With an L = 0.5 um PMOS mirror, channel-length modulation left the two core branches at 17.6 and
14.4 uA (startup bench, tt). The core PMOS moved to L = 2 um and VBP got its own branch.

## Start-up time read as 4.4 us
The CMFB switches kicked VBCM at every phase edge and put 4 % spikes on the bias supply current, so
the 2 % settling window never closed (startup bench). A 1 pF MIM capacitor on VBCM cut the spikes
to 0.4 %.

## Gain at fast, hot and low supply
At ff, 105 C and 1.62 V the PMOS cascode went into triode at OUTP = 1.2 V and the gain fell to
47.8 dB (ota_gain bench, ff at 1.62 V). A smaller cascode bias resistor (17 kohm) and wider PMOS
cascodes raised it to 52.7 dB.

## Clock phases of the wrong polarity
The first delay chain of the P1 branch had an even number of inverters after a change from
buffers to inverter stages, so P1 ran in antiphase and the gap came out negative. One stage was
removed, so the branch inverts an even number of times again.

## Non-overlap of 0.1 ns at ff_hot
Delay cells of the kit give only about 0.4 ns each, and the first P2 branch left 0.1 ns between the
fall of P1D and the rise of P2 at the fast corner. The P2 branch got a larger MIM load on its delay
stage, for 0.23 ns at ff_hot and 0.55 ns at ss_cold (clkgen bench).

## Top-plate switch too slow at ss_cold
The integration-phase transmission gate of W = 3 um measured about 8 kohm at 0.9 V at ss_cold, 2.8 ns
with 350 fF, over the 2 ns budget, and showed in the loop gain as a zero near 20 MHz. Both
top-plate gates of each side are now W = 6 um (loop1 bench).

## SNDR of a tone off the bin grid
A sine half a bin off the grid read 32.9 dB on a stream of 53.98 dB SNDR, because the Hann
sidelobes at 2.5 bins (about -31.5 dB) fall into the noise bins (tcltest of the SNDR code). Every
SNDR record puts a whole
number of cycles in its 1024 clocks.

## Whole-circuit transient at 4 s a clock
With a d_cosim instance in the deck, ngspice cuts trtol to 1, and the whole circuit ran at about
4 s a clock (dc bench, tt, first cut). `set xtrtol=7` restores the usual truncation tolerance, KLU
and a 10 ns step limit help further, and repeated mirror units now stand as one kit device with
`mult` and `m`, which keeps their mismatch statistics (the kit scales it by the square root of
mult) and cut the OTA from 58 devices to 11.

## Codes captured on the wrong clock in the whole-circuit run
The logic took T1 and V2 on the rising edge of CLK, 2 to 4 ns before the comparators changed them.
With a 10 ns step limit ngspice passed both events to the logic together, and about one code in
twenty was taken a clock early, which broke the cancellation (1.8 % FS at tt, 0.5 FS). The logic
now takes the codes on the falling edge, where they have been stable for 45 ns.

## Every rising CLK edge counted twice by the logic
The bridges into the logic had a band between 0.4 and 0.6 DVDD, inside which they output the
unknown state, and Verilog counts both 0 -> x and x -> 1 as rising edges. VALID rose after 16
clocks instead of 32 and the pipeline skipped a stage. The bridges now have one threshold at DVDD/2.

## Slow settling of the first integrator behind the flash
With 20 kohm and 100 fF on every comparator gate the flash loaded OTA1 with about 1.1 pF below
10 MHz behind 20 kohm, a pole-zero doublet that left 0.29 % FS of settling error at ss_cold after
40 ns (settle bench). 7 kohm keeps the error at 0.07 % and the worst outer-threshold offset at 5.9 mV
without mismatch, 12.8 mV over 20 mismatch samples (offset bench, tt).

## Comparator kickback at the outer thresholds
A plain four-input StrongARM drew gate charge that depends on the gate voltage, unequally through
the 1 kohm signal source and the ladder taps, and moved the outer trip points by up to 60 mV
(offset bench). Kick dummies from a local clock buffer and equal RC isolation on all four gates
brought them within the offset budget.

## SR latch hysteresis and a metastable operating point
A NAND latch driven straight from the StrongARM nodes loaded them by its own state and failed
1 mV decisions, and the symmetric latch's operating point settled on its metastable state at 40 uA
a comparator (offset bench). Inverters now sit between the latch nodes and a NOR latch, and one
pull-down is wider, so the operating point never lands on the balanced state.

## Flash leakage in power-down
PMOS devices at L = 0.15 um that are off in precharge leak 0.1 uA per um at ff_hot, which put the
flash at 9.5 uA in power-down, and the pd bench read 11 uA for the macro. Every such PMOS is now
L = 0.25 um, and the pd bench reads 0.17 uA.

## VCM ripple from the ladder midpoint
4 pF directly on the 20 kohm midpoint kept a memory of one decision into the next and showed
3.4 mV peak to peak. The midpoint now has 2 pF, and VCM is taken through 40 kohm into 3 pF.

## Flops of the clock generator upset by a loose truncation tolerance
With trapezoidal integration and the truncation tolerance loosened seven times over what ngspice
sets for a deck with d_cosim, the sc_hd flops of clkgen released the integrators on a rising CLK
edge at ff and 105 C, and now and then reset both integrators for one clock in the middle of a
run (a 1024-clock sine read 50 dB at ff_hot against 61 dB at tt). The whole-circuit decks now run
gear integration at ngspice's own tolerance, and the dc rows release_edge and integ_resets watch
the release at every corner. The sine under gear has not been run yet.

## Settling margin before drawing
The first integrator settled to 0.069 % FS at ss_cold on the schematic, and first extraction
estimates put it at 0.098 %. A quarter more OTA current (tail 10 units, top sources 11 a side,
cascodes and sinks 6 a side) brought the schematic figure to 0.013 %, and 0.019 % with reltol
1e-4, a 0.2 ns step limit and a 30 fF output wire (settle bench, ss_cold). The drawn integ1 reads
0.078 % on its extracted netlist (`signoff run signoff/integ1.toml`), so the extracted wiring
took most of the margin back.

## Bias leakage with DVDD below AVDD
PD drove short standard PMOS gates in the bias (the PD inverter and the start-up pull-up). With
AVDD 1.98 V and PD high at DVDD 1.62 V each leaked about 4.9 uA at ff and 105 C, 5.07 uA on the pd
bench, over the 5 uA row. Both are now high-Vt; the PD inverter's PMOS is L = 1 um. The pd bench
reads 0.0075 uA in that case.

## Start-up slowed by the long start-up pull-up
A high-Vt start-up pull-up at W = 0.42, L = 1 um slowed the bias start-up at ss_cold from 0.243
to 0.324 us (startup bench). It is W = 1, L = 0.5 um, back at 0.243 us.

## Power-down that kept the phases running
With PD high the phase generator kept switching the arrays: 16.8 uA on DVDD, 2.3 uA from REFP
and 2.4 uA from REFN at ff_hot (pd bench). The clock input of clkgen is now a NOR with RSTI, so
the phases rest in P1 with every DAC switch open while RSTI is high; every pin draws nA.

## DAC drivers leaking on AVDD-level codes
With AVDD 1.62 V and DVDD 1.98 V each NAND input of dacdrv leaked 0.31 uA while P2D was high,
because the comparator codes do not reach DVDD. Each output pair is now a cross-coupled latch on
DVDD whose inputs are NMOS gates only. Its first draft used standard PMOS at L = 0.15 um and
leaked 0.126 uA in all at ff_hot; high-Vt PMOS brought it to 0.002 uA.

## Comparator clock buffer leaking with DVDD below AVDD
The StrongARM's local clock buffer is an AVDD inverter on CK_CMP. Its standard PMOS leaked 22.5 nA
a comparator with CK_CMP high at 1.62 V and AVDD 1.98 V; a high-Vt PMOS of the same size leaks
2.9 nA.

## Power-down current read during settling
Averaged from 1 us, the pd bench read the arrays still settling after the phases stopped (REFN 17
to 52 nA from run to run). It now runs 6 us and averages over 4 to 6 us.

## Whole circuit not converging at fast, cold, high passives (open)
At ff, 1.98 V, -40 C with high res and cap, the dc bench failed at both inputs: the operating
point failed every gmin and source step, and the transient stopped with too many iterations
without convergence (make crossings, trapezoidal settings). Not analysed yet; it is on the
pending list with the other crossing misses.

## Layout script: integer division and swapped arguments
Tcl divided `$w / 2` as integers, which put pads and strips of W = 1, 3, 5 and 17 um devices in
the wrong place and shorted OUTP to OUTN, OUTP to VBNC and VBP to AVDD. A routing call with its x
arguments swapped put vias on device strips instead of buses, and in two OTA cascode rows the even
and odd strips went to the wrong bars, so FOLD and OUT were exchanged (`signoff extract`). Fixed by
dividing by 2.0, ordering the arguments and the bar levels.

## MIM spacing in the first array
Bottom-plate straps came within 1.34 um of a MIM edge and other metal 3 within 1.2 um of other
plates (capm.11, capm.2b_a). Bottom plates are now reached only from their contact side, the unit
pitch is 8.0 um and the channel tracks keep clear. Smaller DRC faults (a metal 2 spacing at the
reset switches, a metal 3 notch, metal 3 minimum area at via stacks) were fixed in place.

## Cells drawn twice on a second run
A second Magic run loaded the .mag files of the first and placed every cell twice. `make layout`
deletes them before it draws.

## A floating column of dummy capacitors
The metal 2 lines that join the dummy ring along its top and bottom rows stopped at the last
column's origin, short of the contact side where that column's units have their vias, so the
eight dummies of column 8 (joined only on metal 3) floated. LVS passed, because netgen drops a
capacitor with both plates on one net; the whole-circuit deck showed it: its operating point
failed every gmin and source step with a singular matrix on that net, and ngspice fell back to
a transient operating point. The row lines now reach the contact side; all 30 dummies extract
on AVSS.

## Whole circuit at 13 s a clock under gear at the d_cosim tolerance
With method=gear at the truncation tolerance that ngspice sets for a deck with d_cosim, the dc
bench took 13.0 s a clock at tt, so CI did not finish within its time limit. Gear with
`set xtrtol=7` took 3.06 s a clock at tt (136 clocks in 417 s) and about 3.2 s at ff_hot, gave
the same dc figure at tt +0.5 FS as gear at the tighter tolerance (0.656 % against 0.68 % FS),
no integrator reset and the release on the falling CLK edge at ff_hot. The whole-circuit decks
now run gear with xtrtol=7.

## Input switches opening before the top-plate switches (bottom-plate sampling lost)
On the first extracted integ1 the whole circuit's DC transfer was off by 0.66 % FS at tt
(+0.5 FS) and by 2.08 % FS at ff_hot (-0.5 FS, over the 1 % row), against 0.055 % and 0.003 %
on the schematic at the same settings (dc bench, `signoff sim ... --schematic`). Deleting the
extracted capacitors in groups from the deck at tt (trapezoidal integration, for speed) moved
the error both ways: all of them gave
0.000 %, those on P2, P2B, P2D and P2DB 0.064 %, those on P1 and P1B 0.158 %, those on P1D and
P1DB 1.20 %. The phase lines ran at minimum pitch in the order P1 P2 RST P1B P2B RSTB, with 13 to
15 fF between neighbours; shielding each phase pair with AVSS lines took those couplings under
1 fF but made the error larger (1.69 % FS at tt, -0.5 FS), because it loaded P1 further.
The edges at integ1's pins showed the cause: P1D, two inverters behind P1 in clkgen, fell 0.2 ns
before the extracted P1 line (0.5 ns from 90 to 10 %), so the input switches opened while the
top-plate switches still conducted and their input-dependent charge reached the sampling
capacitors: a gain error of about 2.5 %. On the schematic P1D lagged P1 by only 0.26 ns.
P1D's delay chain now starts from the driven P1 line and P2D's from the P2 line, and the four
phase drivers are inv_4: P1D now starts to fall 0.34 ns (ff_hot) to 0.47 ns (tt) after P1 is
off, and the DC error is 0.17 % FS at tt and 0.18 % FS at ff_hot at -0.5 FS (dc bench). The
own rows sampling_order and dac_order hold both lags on the extracted integ1 at every corner.
The shields stay.

## Settling margin lost to a later P2D
With P2D's delay chain started from the driven P2 line on both edges, P2D also rose two driver
stages later, the DAC charge had that much less of the integration phase, and the settle bench
read 0.0986 % FS at ss_cold on the extracted integ1 (limit 0.1 %; CI run of commit cca694d on a
clean clone). P2D's first stage is now a NOR of p2i and the P2 line: it rises with p2i as before
and falls only after the P2 line has fallen. The settle bench reads 0.0776 % FS at ss_cold
again (`signoff sim signoff/scarp.toml settle --corner ss_cold`).

## OTA1's offset at the DC output
The own dc row at 0 FS over 5 fixed-seed mismatch samples at tt read -0.085, -0.510, -0.550,
+0.389 and -1.057 % FS (CI run of commit 3ff9d8f; limit 1 %). The first integrator has no offset
cancellation, so OTA1's input offset reaches the output unscaled. Operating points of the OTA
alone in unity feedback over 80 seeds (an exploratory deck, not kept in the project) put its
offset spread at 4.3 mV; with the input pair's mismatch made negligible it fell to 1.3 mV, so the
10/0.5 lvt pair carried most of it. First attempt: the pair at 40/1 a side, four times the W*L
at twice the W/L. The OTA's spread fell to 2.2 mV, and the higher gm more than paid for the
larger gate: the schematic settle bench at ss_cold read 0.002 % FS against 0.011 %, and phase
margin at ss_cold stayed at 106 deg (loop1) and 99 deg (loop2). Top sources at 34/1 as well took
the spread to 1.7 mV but would double the sources' row in the layout and the bias replica with it;
they were not taken. The drawn pair is eight fingers of 10/1 as A B B A A B B A, and the rows
below it moved down 5 um. The extracted integ1 settles to 0.037 % FS at ss_cold
(`signoff run signoff/integ1.toml`, before the comparator change below). Four of the five samples
at 0 FS then read 0.249, 0.361, 0.128 and 0.043 % FS (dc bench, `--samples 5`); the fifth is the
next entry. With the comparator change below as well, the CI run of commit 60f7314 reads +0.182,
+0.085, +0.240, -0.328 and -0.197 % FS.

## A mismatch sample's operating point (whole circuit)
With the 40/1 pair, mismatch sample 3 at 0 FS failed gmin and source stepping, and ngspice's
transient fallback (100 ns steps over 10 us) ran for over 40 minutes before it was stopped; the
dc bench is allowed 60. The whole-circuit decks now set that fallback to 1 us in 1 ns steps
(`optran 1 1 1 1n 1u 0`); with it the whole 136-clock run of that sample took 256 s. Where gmin or
source stepping succeeds, nothing changes. Sample 4, whose operating point also needed the
fallback, read +0.128 % FS after the default fallback and -0.434 % FS after the short one (dc bench
at 0 FS, same netlist and seed, commit 38d7807); its stage-1 codes before VALID were constant at -12
in one run and +12 in the other. At commit 3728865 that sample reads -0.3158 % FS from the decks'
operating point, from operating points found by transients alone (1 ns steps over 1 us, 100 ns
steps over 10 us) and with every comparator latch preset low or high (hand runs of the deck of the
CI run of ae7f986): the held codes (3, 5, 4, 0 and 7 in those runs) are the output latches as the
operating point left them, and the enable one clock before the integrators' release overwrites
them. The cause of the earlier pair was not found again; the own row dc_start_state now holds
two start states within 0.1 % FS (README, "The start state").

## Hand runs of a whole-circuit deck without the run folder's .spiceinit
A whole-circuit deck copied from a run folder and run by hand without the .spiceinit that signoff
writes there (ngbehavior=hsa among its settings) simulated a different mismatch sample 4: OTA1's
offset in reset read +1.0 mV instead of -1.9 mV, the integrators' output common mode sat at 1.5 V
through the reset instead of 0.742 V, and the DC reading was +0.085 % FS against -0.316 %. With
the .spiceinit copied beside the deck the hand runs repeat the CI run's figures exactly.

## The integrators' common mode through reset (open)
RST ties the CMFB's control node VCMFB to VBCM, so each integrator's common-mode loop is open for
the 20 clocks of reset and the outputs sit where the OTA's currents leave them (0.742 V in
mismatch sample 4 at tt, against VCM 0.9 V); the sense capacitors then hold that common mode
against VBCM, not the balance charge that cells/cmfb.spice's comment gives. After the release the
loop corrects it within about 0.7 us. At commit 3728865 it does not reach the DC reading: sample 4
read -0.3158 % FS with the outputs pulled to 0.74 or 1.5 V until 10 ns before the release, and
-0.3371 % FS pulled to 1.5 V until 2.0 us. A reset that ties the outputs to VCMFB's loop instead
would give reset one DC state; it has not been simulated.

## The psrr figure moves by several dB with the numerics
The supply tone at integ1's output is about 2.8 uV at tt, beside 18.6 uV of drift over the period,
which the bench removes as a straight line. Changing only the linear solver or the clock edges
while clkgen stops moved one mismatch draw at ss_cold from 61.7 to 67.2 dB (KLU, a held CLK, PD low
from the start, each alone or together). The bench keeps its pre-roll and takes KLU alone, which
moved sample 2 at tt from 65.28 to 64.51 dB and the corners by at most 0.34 dB (`signoff sim
signoff/scarp.toml psrr --corner C`, commits 3728865 and e3b00df). Every figure sits 16 dB or more
above the 40 dB limit; a fit of the drift, or a run without the tone subtracted, would read the
tone better.

## KLU moved the flash's trip points by a grid step
With KLU, the offset bench's bisection moved off0 at ff_hot from -1.004 to -0.781 mV and off3 at
ss_cold from +0.112 to -0.112 mV: those trip points lie within the solver's noise of a grid level.
The offset bench keeps the sparse solver; its bisection now searches the same grid from the
threshold outward, which lands on the same steps in 7 transients instead of 9 (commit 791908d).

## CI over its budget in core-minutes (open)
A clean-clone `.ci/run` spent 668 minutes of CPU (commit ae7f986, beside two other jobs), against
the plan's 300 at most. Measured alone on one core at tt without mismatch: the settle deck 155 s
and psrr 80 s (95 % of it in the first 1.5 us, 14 clocks with every comparator deciding), offset
45 s, integ2_coef 45 s, window 580 s a run, a whole-circuit dc run about 1.2 s a clock; the model
bench repeats the six block decks in each of its 18 runs and the dc bench in its 6 runs at
+-0.5 FS; eight runs side by side each ran about 1.7 times longer in CPU than alone (the dc deck,
95 against 56 s). The decks are now cheaper (settle 84 s, psrr 69 s, offset 34 s, integ2_coef 35 s,
offset2 12 s, window 457 s a run at tt: PD low from the start where the state at the measured part
is the same, searches that land on the same steps in fewer transients, the bisection's transients
without the timed run's step limit, KLU), the model fault is held to integ2_coef, and the rows run
in the order of their cost; the README gives each bench's core-minutes from the CI run it quotes.
The budget is not met: the whole-circuit runs, psrr's 60 runs and the window's 6 stay the bulk.

The CI run of f1f5603 then counted 605.4 core-minutes (106.8 minutes, with seven sines beside it for
its first 50). Its model bench ran the seven block decks of a run side by side, and its two sweeps
of an amplitude too, as did the dc runs at +-0.5 FS: eight jobs put up to about fifty simulators on
eight cores, and the model's sweep ran 10791 clocks a second against 20633 one at a time (model
bench at tt, commit e6bbae9, beside seven other simulations). The decks and sweeps now run one after
another in their run folder; the settle deck steps at most 0.5 ns (within 1 % of 0.2 ns at every
corner, in half the CPU); the wake-up enables fault runs on clkgen's deck (row release_order)
instead of a wake-up conversion; and the start-state row reads the typical run at 0 FS. The CI run
of 485c9a0 counted 445.1 core-minutes in 61.0 minutes (README, "Size and speed"): dc 207.8, psrr
78.8, model 69.7, window 53.8, offset 14.3, the rest 20.7. Still over: the 20 whole-circuit
conversions ran 4.0 to 5.4 s a clock in CI against 2.64 s alone on the idle machine (tt, +0.5 FS,
359 s of CPU for 136 clocks), so they hold about 120 core-minutes even one at a time, and about 210
on eight cores. What would meet the budget is fewer whole-circuit clocks (each dc row's run is the
specification's or an own row's, and none may be dropped), a cheaper clock of the whole circuit
(over a thousand MOSFETs, about 217 time points a clock, 110 of them in the 8 ns after the rising
CLK edge and 90 after the falling one, dc run at tt and +0.5 FS of the CI run of f1f5603), or the
psrr bench without its 14 clocks before the tones (its figure moves by several dB with them, "The
psrr figure moves by several dB with the numerics"). With seven clocks before the tones instead of
fourteen (CLK low from 0.7 us, a scratch copy of commit cb1a9f4, `signoff sim signoff/scarp.toml
psrr --corner tt --samples 3`, the two side by side), the bench took 158 s of CPU against 236 s, and read 59.39, 83.07 and
74.89 dB against 59.27, 64.40 and 67.78 dB: the figure still depends on the state the clocks leave,
so the pre-roll is not cut until the measurement stops doing so.



## Flash trip points: kick-back gain error and mismatch spread
Without mismatch, the flash trip points were off in proportion to the threshold: +5.9 mV at the
outer threshold at tt and +16.2 mV at ss, 1.62 V, -40 C with low res and cap, over the 15 mV of
flash_offset (make crossings at commit 3ff9d8f). With mismatch, 20 fixed-seed samples at tt read
up to 15.07 mV, a spread of 3.6 mV a comparator (CI run of commit 3ff9d8f). The attempts, each on
the offset bench (tt with 20 samples, and without mismatch at the corners and crossings):
1. Input pairs and their dummies at twice the width, 16/0.8: more kick; the outer error at tt
   rose to 10.2 mV without mismatch and 17.3 mV with it. Not kept.
2. Latch NMOS at 6/0.5 rather than 3/0.5: worst sample 13.7 mV, spread 3.3 mV; the error without
   mismatch did not change.
3. Kick dummies shortened. The gain error fell with the dummies' length (ss, low res and cap,
   without mismatch: 16.2, 12.6, 5.0 and 2.1 mV at 0.53, 0.45, 0.30 and 0.25 um; at 0.25 um the
   errors change sign at the fast corners). At 0.30 um every corner and crossing stays within
   5.0 mV (the worst at ss, low res and cap, -40 C); with the wider latch added, tt, ss_cold and
   ff_hot stay within 3.3 mV, and the extracted integ1 settles to 0.011 % FS at ss_cold, the
   smaller dummies loading OTA1 less.
   The 20 samples read 4.35 to 17.52 mV: sample 5's comparator 6 has +14.5 mV from its draw, which
   the old design's -4.35 mV at that threshold had partly cancelled. This is the design kept.
4. Input pairs at 16/0.8 with dummies retuned to 0.35 um and the wider latch: spread 2.6 mV and
   worst sample 15.7 mV, but 11.3 mV without mismatch at ss, low res and cap, -40 C, and the
   extracted settling at ss_cold 0.067 % FS; with the gate resistors at 10 kohm as well it read
   0.11 % FS. Not kept.

With the decision flags (commit 0ba7a77: bd40ff2 with the input pairs' drains renamed, section
"Decision flags on nets of the same name") and the comparator otherwise as in attempt 3,
`signoff sim signoff/scarp.toml offset --corner tt --samples 20 -j 3` read a worst of 12.39 mV
(sample 12, comparator 4); the samples' worsts were 3.91, 4.58, 6.36, 8.59, 9.26, 3.24, 6.81, 7.03,
7.70, 4.35, 9.04, 12.39, 6.36, 11.27, 8.15, 8.15, 5.69, 5.92, 5.69 and 5.02 mV. Over the 140
draws the mean is +0.53 mV and the standard deviation about it 3.85 mV (3.37 mV about each
comparator's own mean; 3.88 mV rms, a mean square of 15.06 mV^2). The flag gates reshuffled the draws: the 17.52 mV draw is gone with no
change to the input stage. Without mismatch (`--samples 0`) the worst was 3.24 / 2.79 / 2.79 mV at
tt / ss_cold / ff_hot, the decision at 1 mV took 3.17 ns at ss_cold, and the flash drew 36.7 uA
from AVDD at tt.

Where the spread comes from (commit 0ba7a77, tt). The combined models put each FET's mismatch in
one term of delvto, sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(W L) (for
nfet_01v8 inside swx_vth, times its geometry factors); a resistor's in rsh of its head and body,
a MIM's in carea. A script outside the project's tree copied each model subcircuit with that
AGAUSS draw made a parameter, and ran the offset deck of sample 1 with MC_MM_SWITCH = 0, one
device position at a time set to a +3 sigma draw in all seven comparators (11 bisection steps,
0.06 mV); a third of each trip point's shift is that device's 1-sigma share at that comparator,
and a group's variance is the sum of its devices' squares. Gate resistors took head and body at
+3 sigma together. The ladder's share is computed: segment 5722 ohm, sigma 0.40 % from the
same terms, a tap's error is the string's division. The sum predicts 3.90 mV over the 140 draws
with the nominal pattern, against 3.85 mV measured.

| group | sigma, comparators 0 to 6 (mV) | rms | share of variance |
|---|---|---|---|
| input pairs XM1-XM4 | 3.25 2.90 2.73 2.66 2.72 2.92 3.26 | 2.93 | 73.8 % |
| latch NMOS XM5, XM6 | 1.91 1.55 1.35 1.29 1.37 1.57 1.92 | 1.58 | 21.6 % |
| kick dummies XD1-XD4 | 0.52 0.47 0.43 0.41 0.43 0.46 0.52 | 0.46 | 1.9 % |
| ladder XR1-XR14 | 0.42 0.39 0.30 0.00 0.30 0.39 0.42 | 0.35 | 1.0 % |
| latch PMOS XM7, XM8 | 0.33 0.28 0.24 0.24 0.24 0.28 0.33 | 0.28 | 0.7 % |
| precharge XM9-XM12 | 0.29 0.26 0.25 0.23 0.25 0.26 0.29 | 0.26 | 0.6 % |
| SR latch, buffers, flags XM13-XM34 | 0.20 0.17 0.14 0.14 0.14 0.16 0.20 | 0.17 | 0.2 % |
| gate R and C XRS*, XRR*, XCS*, XCR* | 0.17 0.15 0.14 0.15 0.14 0.15 0.17 | 0.15 | 0.2 % |
| clock buffer and tail XB1-XB4, XMT | 0.02 0 0 0 0 0 0.02 | 0.01 | 0.0 % |
| total | 3.86 3.38 3.12 3.01 3.11 3.40 3.88 | 3.41 | |

XM13-XM16 are the inverters on XP and XN; XM17-XM34 after them read nothing at 0.02 mV. At the
outer thresholds the higher gate of each side carries most of the current: its Vt counts 2.25 mV
a sigma (1.57 times its 1.43 mV), the lower one 0.45 mV, against 1.33 mV each at the middle
threshold. The pattern without mismatch (rms 1.90 mV about its mean) adds to the pooled figure.
5. Static preamplifier ahead of each StrongARM (new cell preamp, not committed): the four inputs
   paralleled two a side as in the StrongARM, 20/1.5 each, 50 kohm res_high_po loads, a tail
   mirrored from an 8 uA flash-local bias cut by PD, the outputs crossed onto the StrongARM's four
   inputs for twice the gain. Without mismatch at tt the trip points were off by 5.47, 10.60,
   8.59, 0.11, -1.23, 3.91 and 6.36 mV, the decision time could not be measured (comparator 6
   did not fall back 1 mV below its own trip point), and AVDD rose by 81 uA. The outputs settled
   with a time constant of about 12 ns (StrongARM gates and dummies, about 200 fF a node), at a
   gain near 2.7 at the outer thresholds. Not kept.
6. The same with 25 kohm loads (1.41 um wide) and tails of about 26 uA: the outputs followed a
   step within about 15 ns, but the errors stayed (worst 10.16 mV at tt, comparators 0 to 2 at
   +5.5 to +10.2 mV), AVDD rose by 189 uA at tt (0.34 mW, over the 0.3 mW budget), and the
   decision time again could not be measured. At the decision instants the preamplifier's output
   stood within 1.8 mV of balance while its input was 4 to 9 mV past the threshold: the ladder taps' common mode sat 4.5 mV below to 2.9 mV above the
   signal's. The static stage's common source follows the signal, and its 30 um^2 reference
   gates carry each step's charge into the taps, whose common mode recovers over tens of ns; near
   weak inversion the paralleled stage moves its trip point by about 2 mV per mV of common-mode
   difference at the outer thresholds (the StrongARM: 1.2). Mismatch runs not made. Not kept.
7. Where the share is: input pairs 12/1.2 (14.4 um^2, 0.92 mV Vt sigma each) and latch NMOS
   12/0.5 lvt, tail and the rest unchanged. The dummies at 2/3 of 0.45/1.2 left +12.2 mV at the
   outer threshold, and here the error grew as they shortened (0.30 um: +20.6 mV at ss_cold);
   0.65 um gave, without mismatch, worst 3.68 / 4.58 / 3.01 mV at tt / ss_cold / ff_hot
   (0.75 um: 5.02 / 8.37 / 3.68 mV). With mismatch at tt (`--samples 20 -j 3`): worst 9.04 mV
   (sample 12), standard deviation over the 140 draws 3.02 mV about their mean of +1.17 mV
   (2.13 mV about each comparator's own mean). Decision at 1 mV 4.07 ns at ss_cold (3.17 before);
   AVDD at tt 58.3 uA (36.7 before, the larger gates switched each clock). Not kept: with the
   corrected phase generator the extracted integ1 behind this flash settled to 0.0995 % FS at
   ss_cold, against 0.0109 % with the comparator of attempt 3 (settle bench, `signoff sim
   signoff/scarp.toml settle --corner ss_cold`: commit ed3f651 with this comparator, and commit
   1ddec78 with that of attempt 3), so the first integrator's margin on the specification's 0.1 % was gone. The same sensitivities on it (sample 1's deck of that run) give, in rms over the seven
   comparators: input pairs 1.66 mV (55.9 % of the variance), latch NMOS 1.13 (26.0 %), kick
   dummies 0.55 (6.1 %), gate R and C 0.43 (3.7 %), precharge 0.42 (3.5 %), ladder 0.35 (2.4 %),
   latch PMOS 0.31 (1.9 %), the rest under 0.5 %; 2.22 mV in all, 2.50 mV at the outer
   thresholds, and with the pattern without mismatch (2.04 mV rms) 3.01 mV predicted over the
   140 draws against 3.02 mV measured.
The comparator of attempt 3 stays. flash_offset is met by it after the reshuffle (12.39 mV), which
counts as no fix; the spread over the 140 draws is not met, as a standard deviation (3.85 mV) or as
the row flash_spread holds it, a mean square over all draws of at most (2.5 mV)^2: 15.06 mV^2,
3.88 mV rms. The best of the three attempts, 7, read 10.46 mV^2, 3.24 mV rms (`signoff sim
signoff/scarp.toml offset --corner tt --samples 20 -j 2` at commit 7e48fe4), 3.02 mV as a
standard deviation. The comparators' means over the samples (+2.56, -1.63,
-2.08, +0.17, +2.06, +3.57, +3.54 mV; without mismatch 1.67, -1.45, -1.45, -0.11, 2.12, 3.68,
3.46 mV) give about 2.0 mV rms of it, the draws 2.1 mV. Both have to fall: the pattern of the kick and of the taps, and the
input pairs' draws. A preamplifier whose common source does not follow the signal (a dynamic
first stage, as in a double-tail comparator) or references sampled on capacitors are the next
structures to try; attempts 5 and 6 show that a static four-input stage disturbs the ladder.

## Whole-circuit runs that never finished, or never saw VALID (the logic's path)
In CI runs of commits 38d7807 and 96ce69e on clean clones in /tmp/ci_A and /tmp/ci_B, whole-circuit
dc runs either stopped at the start of the transient for over 40 minutes with 2 to 3 s of CPU time
(a debugger showed both threads of ngspice in pthread_cond_wait: ngspice in cr_yield_to_sim of
d_cosim's Icarus bridge ivlng.so, the VVP thread in run_vvp) or finished with "first_valid: valid
never goes high". Every one of their logs had "/tmp/ci_b/build/rtl/scarp_cancel_cosim: Unable to
open input file": ngspice reads the deck in lower case, and the d_cosim model's sim_args held the
clone's absolute path, so a project path with a capital letter lost the logic. VVP then ended at
once; in the bridge's sources (coroutine_shim.h and icarus_shim.c of ngspice, as read) the
hand-over between the threads waits on condition variables with no predicate, and a run either went
on with the logic's outputs stuck or hung (a likely account of the hang, not proven). Each
whole-circuit deck now reaches the compiled logic through a link named logic.vvp in its run folder,
and ngspice starts there; the deck benches that signoff runs (pd) already got such a link from
signoff. The bench's ngspice runner now fails a run whose log says that VVP could not open its
input or that the bridge failed, and stops and fails a run in which every thread waits on a futex
and no CPU time is spent over 15 polls 2 s apart, rather than waiting for the bench's time-out.
tests/bench.test holds the runner with stand-in processes (one that finishes, one that fails, one
that reports an ngspice error, one that deadlocks, one that prints VVP's message).

## The model's block runs: signoff's simulator settings and the listed cells
The model bench runs the block decks of benches/ itself, with the bench's header and netlist. In the
first tries (tt, no mismatch), the list of cells that the netlist defines, read with a sorted list
of regular-expression matches, lost clkgen and dacdrv (sorting broke the pairs of whole match and
name), so their files were included again beside the netlist's copies; and the decks ran with a
.spiceinit of one line, not with signoff's own (ngbehavior=hsa, numdgt=10 and others), so a block
run could differ from the same deck run as a signoff deck bench. The netlist's cells are now read
pair by pair (params::listed), and each block run copies the .spiceinit of the signoff run that
holds it (params::spiceinit), and fails where there is none.

## Parameter decks of the model
Found while writing the decks of the model's parameters (units, integ2_coef, offset2, noise):
- units: `meas` passed on its result with seven digits, which quantised the charge meter to parts
  in 1e6 of a step (up and down steps disagreed by about 1e-6); the deck reads 2 ns window means
  from the vectors instead. With 20 ns steps the top plates had not settled at ss_cold (3.5e-3 of
  error); the steps are 40 ns.
- integ2_coef: u1 read at P1's crossing caught the opening's kick (k_s read 2.726); it is read 1 ns
  before. The first settings assumed the designed signs, so with the Cf2 controls exchanged u2 ran
  to 1.4 V and no figure came out; the settings now come in negated pairs, which keep u2 bounded
  whatever the signs. With mismatch, OTA2's offset adds 6 to 21 mV a clock and drifted u2 out of
  range; the run repeats once with u1 shifted to cancel it. With the flash in place a run took 75
  to 86 s; the flash is now its load estimates (the figures moved by under 3e-4).
- noise: nutmeg's brace substitution inside foreach lists dropped the tails of device names, so 56
  switches went uncounted and the remainder came out negative; the names are spelled out.
- offset2: with clkgen in place a run took about 100 s; the bench drives CK_CMP with the edges read
  from a run with clkgen (0.38 ns rise, 0.17 ns fall).
- nutmeg traps met on the way: `<` inside `let` is not a comparison (`lt` is); `vector(2)` is
  [0, 1]; vectors made after an analysis vanish with its plot.

## integ2's sampling switches at ss_cold
The integ2_coef deck showed u1 recovering from the kick of Cs2a's sampling switches (XSpn 1.0/0.15,
XSpp 1.5/0.35, lvt) with a time constant of about 7.6 ns at ss_cold, against 1.4 ns at tt and the
plan's 2 ns budget for a switch's Ron C: the gate alone read 16.8 kohm at mid-rail there, 4.7 ns
into 280 fF, and the switches that return Cs2a's bottom plates to VCM in P2 (XZ, the same size)
left them about 9 ns from VCM. integ2's largest step fell 1.39 % FS short 40 ns into P2 (settle2
bench), the integ2_coef fit left 0.30 mV of residue, a code level 0.89 mV off its line, and k_s
read 2.7698 against 2.7911 at tt. Both pairs are now 3/0.15 and 4.5/0.35 (5.4 kohm, 1.5 ns into
280 fF): at ss_cold the residue reads 0.042 mV, the level 0.095 mV, k_s 2.7719 and settle2 1.01 %
FS with OTA2 at its own, lower current. The kick of the wider gates moves the settle bench's u1
error by at most 0.0007 % FS (0.0266 / 0.0186 / 0.0324 % FS at tt / ss_cold / ff_hot). All from
`signoff sim signoff/scarp.toml integ2_coef settle2 settle --corner C` at commits 3728865
(before), bece32b (OTA2 cut, old switches) and 11453cf (after). Cf2's own P1 switches (0.42/0.15
and 0.42/0.35) were 67 kohm into 37 fF, 2.5 ns at ss_cold; at 0.6 um they are 44.0 kohm and
1.6 ns (k_f at ss_cold 0.341715 against 0.341717), and the stage-2 sign fault's patch, whose context
lines they are, was written again from the new cell.

## OTA2's cut bounded by integ2's settling at ss_cold
OTA2 on its own bias lines keeps its gain and phase margins at far less current (at an eighth,
gain rose and the loop margins held), but integ2's largest step falls short with it: at a quarter
of OTA1's current settle2 read 1.69 % FS and k_f 0.3400 at ss_cold, at an eighth 4.93 % FS and
0.3303, under stage2_feedback's 0.3325. OTA2 runs at a third (91 against 257 uA at tt), where
settle2 reads 1.01 % FS and k_f 0.3417 at ss_cold, better than OTA2 at OTA1's current on the
earlier switches (1.39 % FS); with the earlier switches the third read 0.40 mV of residue and k_f
0.3384 there (integ2_coef and settle2 at ss_cold on copies of commit 11453cf with the bias mirrors
of OTA2 scaled).

## The deep-cut patch's first draft
Mirrors of VBPK an eighth as wide (W = 0.83 um) cut OTA2 only 4.2 times (21.5 against 91 uA), and
even W = 0.42 gave 15 uA: narrow PMOS mirrors do not scale with W. The planted cut makes the
mirrors six times as long (L = 12), which gives 6.85 times (13.3 uA), and says so.

## The stage-2 loss and a deeper cut of OTA2
The model bench's loss of stage 2, the pooled peak SNDR with stage 2 ideal less that with its
measured parameters, read -0.27, +0.36 and -0.22 dB at tt, ss_cold and ff_hot for the design
(model bench without mismatch at commit 0e7b8ff): the 64 records of one amplitude read about 57.8
to 63.8 dB each, so two pooled peaks differ by about 0.3 dB by chance, and with a near-design
OTA2 (gain 68 dB, 1 % settling) the peak loss read 0.67 dB in a scratch run on the parameters of
the CI run of ae7f986, against a 0.5 dB row. The row now reads the loss averaged over the sweep's
ten amplitudes, each pooled (0.05 dB for that case, 0.41 dB with OTA2's gain at 40 dB), and the
peak loss is printed beside it. OTA2's current cut about seven times below the design
(tests/faults/ota2_deep_cut.patch) did not move the peak loss beyond its chance (-0.09, -0.24,
+0.67 dB): params.tcl takes integ2's coefficients with their settling shortfall divided out, since
the model applies settle2 to every step, and a shortfall common to integ2's three branches is a
gain of the second integrator, which its 1-bit quantiser absorbs; OTA2's gain rose to 71 dB with
the cut. What the cut does move is integ2's feedback coefficient (k_f 0.2964 / 0.2559 / 0.3220
against at least 0.3325) and its settling (17.4 / 25.5 / 12.5 % FS), so the planted fault is held to
stage2_feedback. The model has no slewing term: a cut that slews would read in its settle2 alone.

## The logic bench's first build
A task of the self-checking logic bench was named `release`, a SystemVerilog keyword, and iverilog
stopped with a cascade of syntax errors; the task is named `wake`. The first text of the logic
fault's patch said that the second stage's error is added to y; worked through, the first stage's
error appears twice in y instead of cancelling, and the patch now says so.

## Wake-up: the integrators released with the comparators
The first planted fault for the wake-up rows released the integrators on the same falling edge as
the comparators (RST from the comparator enable's flop), the case the review of the first landing
(D4) names. It was not a fault here: at tt with the wake_overload sequence it read end_run 0 and
0.0977 % FS, against 0 and 0.0855 % FS as built (`signoff sim signoff/scarp.toml dc --corner tt
--samples 0 --at dcin=0.97 --at wake=1` in a patched copy). The record shows why: the comparator
clock is NOR2B(p2i, cmpen), so when cmpen rises on a falling CLK edge, while p2i is still low,
CK_CMP rises at once and both banks decide on the integrators' zero state before that edge's P2
begins; the first integration then uses fresh codes whichever edge releases the integrators. The
planted fault is now the slip that defeats this: the integrators' reset and the comparator clock's
enable take each other's flop, so the integrators are released one falling edge before the
comparators are enabled. Its run read end_run 25 (25 codes from VALID at the full-scale end code)
and 0.0724 % FS on the weighted mean, which the wake_overload row cannot tell from the built
circuit; the own row wake_first_codes (at most 4) catches it.

## The model fault past the faults check's time-out
The first CI run with the model (commit 7740832, clean clone in /tmp/ci_H, eight cores) met every
row but flash_offset and caught four of its five planted faults, but the fault stage2_sign_model,
then held to sndr_peak, stopped the run: signoff runs each fault's row with one job, and the row's
15 model runs (5 mismatch samples at 3 corners, about 4.5 minutes each with the block decks run one
after another) had not finished after the check's 60 minutes. The 14 that finished read 47.6 to
50.5 dB against 62.4 to 63.2 dB as built, so the model's figure does see the fault. The block decks
now run side by side (the settle deck, about 2 minutes, sets a model run's time: 2.5 minutes at tt
without mismatch), the fault is held to the model's row without mismatch at every corner
(sndr_peak_nominal, 3 runs), and the tracking row that the same patch must fail reads the dc runs
at +0.5 FS at every corner (3 runs; at -0.5 FS it had read 2.6 to 3.0 as built and 78 to 109 under
the fault in that CI run). The whole run took 96 minutes.

## Level shifter: static current read from the simulator's tolerance
The first lvlshift bench read the shifter's static current at ss_cold, DVDD 1.98 V and AVDD
1.62 V, as 0.197 nA, eight times the 0.025 nA that it reads with reltol at 1e-5 or 1e-6: at
ngspice's default reltol of 1e-3 the nodes drift within the tolerance over the averaging window,
and the drift reads as current through their capacitance. The deck sets reltol=1e-6 (the figures
at 1e-5 and 1e-6 agree within 2 % at ss_cold and ff_hot; `signoff sim signoff/scarp.toml
lvlshift --corner ss_cold --at vdd=1.62 --at dvdd=1.98` with each setting).

## Level shifter: high-Vt PMOS leakage at L = 0.15 um
With its latch and output PMOS at L = 0.15 um the shifter drew 0.43 nA from DVDD with its code
low at ff_hot (DVDD 1.98 V): the high-Vt PMOS leaked about 0.28 nA per um there, six times the
NMOS. At L = 0.25 um the same run reads 0.12 nA, and the shifter with its test pin's buf_2
0.68 nA against 1.02 nA (lvlshift bench, ff_hot, DVDD 1.98 V, AVDD 1.62 V).

## Decisions past the window with DVDD above AVDD
The window in which both comparator banks decide, from the fall of P2 to the rise of P1D, was timed
by clkgen alone, with MIM-loaded sc_hd inverters on DVDD, while the comparators decide on AVDD. With
DVDD at 1.98 V and AVDD at 1.62 V at ss_cold the window shrank from 8.79 to 5.14 ns, and the whole
circuit's decision margin read 0.385 ns at -0.5 FS and -0.458 ns in the wake-up run, against 4.84 ns
with equal supplies (review of the third landing, D9). No fixed delay covers every decision anyway:
a decision's time grows with the logarithm of one over its overdrive. Each comparator now flags its
decision (DN, a NOR of SP and SN, and its complement RD); the flash combines its seven into RDY and
RDYB; clkgen takes these and the stage-2 comparator's flags into a cross-coupled DVDD latch with
NMOS inputs, and P1 rises only when its delay has run out and every comparator has decided. The
wake-up run at ss_cold with DVDD at 1.98 V then read a margin of 4.735 ns and 0.036 % FS
(`signoff sim signoff/scarp.toml dc --corner ss_cold --samples 0 --at dcin=0.97 --at wake=1 --at
dvdd=1.98`, on commit 1c9b980 with a first-cut level shifter in place of the one merged after it,
and with the name clashes of "Decision flags on nets of the same name" still in; run again on the corrected circuit in
the rows decision_margin_wake_split and window_margin).

## A wait for the decisions that never ended
The first version of that wait had no time-out. In the wake-up run at ss_cold with DVDD at 1.98 V,
P1 fell when RSTI was released and never rose again, u1 stayed at zero and no code changed for 170
clocks (the dc bench failed with "no latch output changed"). With both integrators at zero, the
middle comparator and the stage-2 comparator see exactly balanced inputs, and in a simulation
without noise they never decide; without P1 nothing moved u1 away from the balance. A real circuit
has noise, but a comparator can still hang for a long time, so the wait now ends four more loaded
inverters after the delay (the node early into the a31oi that drives P1), and P1 comes in time for
the loop to move on. That run still had the name clashes of "Decision flags on nets of the same name",
which held the flash's flag low as well; the balanced case alone was not run again without the time-out.

## The logic's input gates missing from the netlist
The first whole-circuit run with the logic's input gates as transistors stopped in ngspice with
"unknown subckt" for sky130_fd_sc_hd__buf_1: signoff's netlist carries only the sc_hd cells of the
listed blocks. Each code now enters the logic through two inv_1, a cell that clkgen holds; the
netlist's comment says why.

## Decision flags on nets of the same name
The first cut of the decision flags reused names that ngspice, which reads a netlist in lower
case, takes for one net. In strongarm the flag port DN was also the drain node of input pair B,
so the flag's NOR gate drove the latch's input; in clkgen the flag latch's node rdy was the port
RDY, so the NMOS that pulls it low on RDYB held the flash's flag low for good. In the first run of
the window bench (tt, AVDD and DVDD 1.62 V) the flash's RDY stayed at 0.05 V, P1 and P1D never
rose again once the comparators were enabled, and comparator 0 read high with u1 at -0.4 V, below its threshold. The input
pairs' drains are now DA and DB and the latch's nodes dcd, dcdn and dcds; the cells' comments say
why. With the
drains renamed but clkgen's clash still in, the offset bench ran (it has no clkgen), but the dc
bench at tt and at ss_cold with DVDD 1.98 V stalled: in 13.6 us P1 rose twice while CK_CMP rose 124
times (commit 0ba7a77 on a side branch). With the drains alone the 20 offset samples at tt had all
failed, every output high. A node name that equals a port name in any case is the first thing to
look for when a port is added.

## Whole circuit at 3.3 s a clock with the new digital cells
With the level shifters, the decision flags, two inv_1 a code as the logic's input gates and an
sc_hd buf_2 driving each test pin, the whole circuit ran at 3.26 s a clock against 1.83 s at commit
eaccbc1 (the dc bench at tt cut to 50 clocks in scratch copies, run side by side), and a first
clean-clone CI run was heading past CI's 120 minutes. The sc_hd stages with almost no load switch
in picoseconds and cut the time step each clock: one inverter a code, with the cosim wrapper
inverting back, read 2.95 s; no pin drivers 2.79 s; both 2.31 s. The test pins are now the level
shifters' outputs, meant for the die's test logic and not for a pad (datasheet, pins), and the
stage-2 sign fault is held to integ2_coef's feedback coefficient instead of three whole-circuit
runs one after another.

## A clock flop flipped by the trapezoidal rule (psrr)
The clean-clone CI run of commit 47c9c0a read psrr 12.18 dB at ff_hot, mismatch sample 11 (the
reference path's gain 0.0002 instead of 0.49); the other 59 draws read 57.6 dB or more. The run's
deck, rerun with signoff's simulator settings, showed clkgen's enable flop (cmpen, a dfrtn_1 with
D tied high) falling on a rising clock edge: a floating node between the two series PMOS of its
slave stage stepped to -1.29 V in one time step and the slave took the wrong state, so the flop
toggled every other clock, RST with it, and P2 was never held. The same deck at a 0.1 ns step
kept cmpen high; it is the integration, not the circuit. The bench ran the trapezoidal rule with
steps up to 20 ns; with Gear the draw reads 71.9 dB (89 s), with reltol 1e-4 74.1 dB (156 s).
psrr.sp now runs Gear; signoff sim psrr at ff_hot then read 59.99 to 89.49 dB over the 20 draws.
The other decks that hold clkgen step at 0.5 ns or less, with reltol 1e-4, or under Gear.
Under Gear the clean-clone CI run of commit ae7f986 read 56.4, 56.9 and 60.0 dB as the worst of
the 20 draws at tt, ss_cold and ff_hot.

## A crossing limit left behind a sign-off limit (decision_margin)
When the decision window gained its wait for the comparators' flags, the sign-off configuration
raised decision_margin from 0 to 1 ns, the limit of window_margin, but long/crossings.toml kept
0 ns, so the crossings table judged the margin more loosely than sign-off. `make crossings` at
commit ae7f986 read 2.604 ns at the worst crossing, so nothing was missed; the crossing limit is
now 1 ns, and the table was written again from the same logs.

## The power-down bench without the sine's phase
The sine's phase became a parameter of benches/sources.spice, and the pd bench, which sets that
file's parameters itself, did not set it: every pd run stopped on "Undefined parameter [phase]"
and its six rows gave no value (clean-clone CI run of commit f1f5603). The pd bench now sets
phase = 0 with the file's other parameters.
