* scarp_cancel as compiled SystemVerilog in ngspice, through d_cosim and logic-level bridges
.subckt scarp_cancel CLK PD T0 T1 T2 T3 T4 T5 T6 V2 Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID RSTI DVDD DVSS

* input pin loads (estimate)
Cclk CLK DVSS 2f
Cpd PD DVSS 2f
Cv2 V2 DVSS 2f

* d_cosim maps vector bits most significant first
Ain [CLK PD T0 T1 T2 T3 T4 T5 T6 V2] [dclk dpd dt0 dt1 dt2 dt3 dt4 dt5 dt6 dv2] tologic
Acancel [dv2 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dpd dclk] [drsti dvalid dy6 dy5 dy4 dy3 dy2 dy1 dy0] cancel
Aout [dy0 dy1 dy2 dy3 dy4 dy5 dy6 dvalid drsti] [Y0 Y1 Y2 Y3 Y4 Y5 Y6 VALID RSTI] fromlogic

* One threshold at DVDD/2: with a band between two thresholds the bridge passes through the unknown
* state on every edge, and Verilog counts 0 -> x -> 1 as two rising edges.
.model tologic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
.model fromlogic dac_bridge out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n
.model cancel d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scarp_cancel_cosim"]
.ends scarp_cancel
