# Timing constraints of scarp_cancel, the cancellation network and wake-up sequencer, for the
# stock OpenROAD flow (sky130hd) and its slack report. Times in ns, capacitance in pF.

current_design scarp_cancel

# CLK is the modulator's 10 MHz sampling clock: 100 ns, half high and half low.
create_clock -name clk -period 100.0 [get_ports clk]

# Early and late derates of 5 % on cells and nets, so that repair and the slack report see
# on-chip variation beyond the slow and fast Liberty views.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# T1[6:0] and V2 come from the StrongARM comparators' SR latches. They decide after CK_CMP rises,
# a few gates of clkgen after the rising CLK edge, within the decision gap that ends when P1D
# rises (8.79 ns at ss_cold, clkgen bench; the latch settles before P1D, dc bench), so 20 ns
# after the rising edge bounds every code. The latches then hold the code until the next
# decision, which starts only after the five gates from CLK to CK_CMP and the comparator's
# regeneration; 1 ns stands for that (not simulated). The codes are captured on the falling
# edge, 50 ns after the rising one, so both bounds sit far from the capture edge.
set codes [get_ports {t1[*] v2}]
set_input_delay -clock clk -max 20.0 $codes
set_input_delay -clock clk -min 1.0 $codes

# Each code leaves its comparator through an output inverter of 3 um PMOS and 1 um NMOS
# (cells/strongarm.spice), close to the sc_hd inverter of size 2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $codes

# PD is asynchronous to CLK: it sets the two-flop synchroniser directly, and its release is
# taken through those two flops, so no clock edge bounds it. Its path is bounded in length
# alone (10 ns from the pin to the synchroniser, arrival counted from the pin) and has no hold
# or removal check. The power manager's logic drives PD; an sc_hd inverter of size 2 stands
# for its gate.
set_input_delay -clock clk 0.0 [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Y[6:0] and VALID go to the power manager's logic, which takes them on the next rising CLK
# edge: the macro gets half the period, the wiring and the receiving register the other half.
set results [get_ports {y[*] valid}]
set_output_delay -clock clk -max 50.0 $results
set_output_delay -clock clk -min 0.0 $results

# RSTI stops clkgen's input buffer. It must change just after a rising CLK edge, while CLK is
# still high (50 ns), so it is due 20 ns after the edge: 80 ns of the period are left outside.
set_output_delay -clock clk -max 80.0 [get_ports rsti]
set_output_delay -clock clk -min 0.0 [get_ports rsti]

# Every output drives a short wire to an sc_hd gate or a pin of the macro's edge: 20 fF, an
# estimate.
set_load 0.02 [all_outputs]
