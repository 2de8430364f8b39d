* scarp_cancel as compiled SystemVerilog in ngspice, through d_cosim and logic-level bridges
.subckt scarp_cancel CLK PD T0 T1 T2 T3 T4 T5 T6 V2 Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID RSTI DVDD DVSS

* input pin loads (estimate)
Cclk CLK DVSS 2f
Cpd PD DVSS 2f

* input gates of the codes as transistors, so that a bench sees the current that a code at the
* wrong level would draw: one inv_1 each, a cell that the netlist already holds (clkgen's), since
* signoff's netlist carries only the sc_hd cells of the listed blocks; the wrapper inverts back
Xg0 T0 DVSS DVSS DVDD DVDD t0n sky130_fd_sc_hd__inv_1
Xg1 T1 DVSS DVSS DVDD DVDD t1n sky130_fd_sc_hd__inv_1
Xg2 T2 DVSS DVSS DVDD DVDD t2n sky130_fd_sc_hd__inv_1
Xg3 T3 DVSS DVSS DVDD DVDD t3n sky130_fd_sc_hd__inv_1
Xg4 T4 DVSS DVSS DVDD DVDD t4n sky130_fd_sc_hd__inv_1
Xg5 T5 DVSS DVSS DVDD DVDD t5n sky130_fd_sc_hd__inv_1
Xg6 T6 DVSS DVSS DVDD DVDD t6n sky130_fd_sc_hd__inv_1
Xg7 V2 DVSS DVSS DVDD DVDD v2n sky130_fd_sc_hd__inv_1

* d_cosim maps vector bits most significant first
Ain [CLK PD t0n t1n t2n t3n t4n t5n t6n v2n] [dclk dpd dt0 dt1 dt2 dt3 dt4 dt5 dt6 dv2] tologic
Acancel [dv2 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dpd dclk] [drsti dvalid dy6 dy5 dy4 dy3 dy2 dy1 dy0] cancel
Aout [dy0 dy1 dy2 dy3 dy4 dy5 dy6 dvalid drsti] [Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID RSTI] fromlogic

* One threshold at DVDD/2: with a band between two thresholds the bridge passes through the unknown
* state on every edge, and Verilog counts 0 -> x -> 1 as two rising edges.
.model tologic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model fromlogic dac_bridge out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n
.model cancel d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scarp_cancel_cosim"]
.ends scarp_cancel
