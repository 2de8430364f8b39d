* lvlshift: one comparator code from AVDD into the DVDD domain
.subckt lvlshift A AB X DVDD DVSS

* A and AB are the comparator's Q and QB, at AVDD levels; X follows A at DVDD levels.
* Not the kit's lsbuf_lh_hl_isowell_tap_1: QB is at hand, so no AVDD inverter; 6 devices, not 16.
* The codes reach NMOS gates only, so neither supply can drive a static current into the other,
* whichever is higher.
* Grounds: every source here is on DVSS, the logic's ground. AVSS (the comparators' ground) and
* DVSS are separate pins and separate metal, joined only through the p-substrate, which every
* NMOS body here shares.

* input pair, on DVSS
* 2:1 over the latch PMOS (as in dacdrv) writes the latch with 1.62 V on the gates against
* DVDD at 1.98 V
XMN1 n1 A DVSS DVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 n2 AB DVSS DVSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-coupled latch on DVDD
* One of the pair is always off with the full DVDD across it, as is one output device. At L=0.15
* the high-Vt PMOS leaked about 0.28 nA per um, six times the NMOS; L=0.25 here and in XMP3 cut
* the cell's static DVDD current from 0.43 to 0.12 nA (lvlshift bench, ff_hot, DVDD 1.98 V), and
* weakens the PMOS that a write overcomes.
XMP1 n1 n2 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 n2 n1 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter on DVDD and DVSS
* X drives one sc_hd input of the logic and the test pin, about 70 fF with the wires; the pin is
* for the die's test logic, not a pad, which would need the die's own driver.
XMP3 X n1 DVDD DVDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 X n1 DVSS DVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lvlshift
