* StrongARM latch comparator with a reference pair and an SR latch

.subckt strongarm INP INN RP RN CLK Q QB DN RD AVDD AVSS

* local clock buffer
* One sharp edge drives the tail and the dummies together, so their charges meet in time.
* CLK comes from DVDD, which may sit 0.36 V below AVDD: the high-Vt PMOS then leaks 1.3 nA at ff,
* 105 C, against 21 nA for a standard one.
XB1 CKI CLK AVDD AVDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2 CKI CLK AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 CK CKI AVDD AVDD sky130_fd_pr__pfet_01v8 W=12 L=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XB4 CK  CKI AVSS AVSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* wide, so the common source stays low and the low-gate devices keep their share of gm at the outer
* thresholds: 1.2 mV of trip shift per mV of common-mode difference between signal and ladder at tt
XMT S CK AVSS AVSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pairs, side A (INP, RN) and side B (INN, RP)
* They held 74 % of the trip points' variance at 8/0.8. At the outer thresholds the higher gate of
* each side carries most of the current, so its Vt counts about 1.6 times at the input (offset bench
* sensitivities, tt, commit 0ba7a77). W*L = 14.4 um^2: 0.92 mV Vt sigma each, about 1.8 mV for the
* four; spread over 140 draws 3.02 mV against 3.85 mV at 8/0.8 (offset bench, tt, 20 samples,
* uncommitted tree).
XM1 DA INP S AVSS sky130_fd_pr__nfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 DA RN  S AVSS sky130_fd_pr__nfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 DB INN S AVSS sky130_fd_pr__nfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 DB RP  S AVSS sky130_fd_pr__nfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* kick dummies, source and drain on CK
* An input gains a saturated channel as the tail fires; its dummy loses a triode channel at the same
* edge, so the gate charge depends less on the gate voltage, which differs by up to 343 mV across a
* pair and is drawn unequally through the signal and ladder source impedances. The first-order
* charge balance asks for 2/3 of the input's length, but what is left over grows the trip points
* away from zero in proportion to the threshold. At 0.53 um it was 5.9 mV at the outer threshold at
* tt and 16.2 mV at ss, 1.62 V, -40 C with low res and cap; at 0.45, 0.30 and 0.25 um the latter read
* 12.6, 5.0 and 2.1 mV; at 0.30 um, with the latch below, every corner and crossing stays within
* 4.8 mV (offset bench, make crossings).
* With the 12/1.2 inputs the balance moved the other way: 0.30, 0.45, 0.65 and 0.75 um gave +20.6,
* +12.2, +4.6 and +8.4 mV at worst at ss_cold (outer thresholds, opposite signs at the ends for 0.75).
* 0.65 um stays within 4.6 mV at tt, ss_cold and ff_hot (offset bench, uncommitted tree); crossings
* not run at this size.
XD1 CK INP CK AVSS sky130_fd_pr__nfet_01v8 W=12 L=0.65 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD2 CK RN  CK AVSS sky130_fd_pr__nfet_01v8 W=12 L=0.65 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD3 CK INN CK AVSS sky130_fd_pr__nfet_01v8 W=12 L=0.65 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD4 CK RP  CK AVSS sky130_fd_pr__nfet_01v8 W=12 L=0.65 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled latch
* DA and DB fall to ground first, and XP, XN then hang near one Vt until the latch takes over. lvt
* NMOS regenerate from there faster: they cut the ss_cold decision from 4.0 to 2.6 ns.
* The input stage gain divides their Vt spread by 2.3 to 3.5 at the input; at 6/0.5 rather than 3/0.5
* the trip points' spread over 20 mismatch samples fell from 3.6 to 3.3 mV (offset bench, tt).
* At 6/0.5 they held 22 % of the variance (offset bench sensitivities, tt, commit 0ba7a77); 12/0.5
* halves that. The ss_cold decision then takes 4.07 ns against 3.17 ns (offset bench, uncommitted tree).
XM5 XP XN DA AVSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6 XN XP DB AVSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM7 XP XN AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 XN XP AVDD AVDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while CK is low
* DA and DB are reset too, so no charge is left over from the last decision
XM9 XP CK AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM10 XN CK AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM11 DA CK AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM12 DB CK AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates on the regenerating nodes
CXP XP AVSS 2f
CXN XN AVSS 2f

* state-independent load on XP and XN
* A gate of the SR latch placed here directly would load XP and XN by the latch state and add hysteresis.
XM13 SP XP AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM14 SP XP AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM15 SN XN AVDD AVDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM16 SN XN AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR SR latch: both inputs low in precharge, so it holds
* QI = NOR(SN, QBI), QBI = NOR(SP, QI)
* XM24 is wider than XM20 so that an operating point does not land on the balanced metastable state, which
* draws 40 uA a comparator until the first decision (Q = 0 after an operating point).
XM17 PA SN AVDD AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM18 QI QBI PA AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM19 QI  SN  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM20 QI  QBI AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM21 PB SP AVDD AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM22 QBI QI PB AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM23 QBI SP  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM24 QBI QI  AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output buffers
* sized for about 8 sc_hd inputs and the wire to the logic
* Every PMOS that is off in precharge has L=0.25: at L=0.15 it leaks 0.1 uA per um at ff_hot.
XM25 Q QBI AVDD AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM26 Q  QBI AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 QB QI AVDD AVDD sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM28 QB QI  AVSS AVSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision flags for the phase generator
* DN is high in precharge and falls once SP or SN has risen; RD is its complement. P1 waits for RD
* of every comparator, so a slow decision delays the sampling of u1 instead of running into it.
XM29 DNA SP AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 DN SN DNA AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 DN SP AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM32 DN SN AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM33 RD DN AVDD AVDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 RD DN AVSS AVSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends strongarm
