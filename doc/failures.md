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
