// Bench of the model: the modulator's analog part (scarp_model) with the cancellation network
// (rtl/scarp_cancel.sv), a sine or DC input, PD released at 0.53 us as in the transistor benches.
// Writes one line a clock from VALID on, 1 ns after each falling edge: the edge's time (ns), the
// code y (units of FS/28), the number of ones of the stage-1 code and the stage-2 bit that the
// integration at that edge used, and u1 and u2 (volts) after it. Plusargs:
//   +params=FILE  +out=FILE  +clocks=N  +dc=X  +amp=A  +cycles=C  +phase=P
// with X and A in units of the nominal full scale, 0.8 V, C cycles of the sine in 1024 clocks and P
// its phase at t = 0 in degrees, as the transistor benches' sine source takes it.
`timescale 1ns/1ps

module model_tb;
  localparam real PERIOD_NS = 100.0;
  localparam real FS_VOLTS = 0.8;
  localparam real PI = 3.14159265358979323846;

  // CLK as the transistor benches drive it: rising at 0, 100 ns, ..., falling at 50 ns, 150 ns, ...
  logic clk = 1'b1;
  logic pd = 1'b1;
  logic [6:0] t1, y;
  logic v2, valid, rsti;
  real vin, u1, u2;

  scarp_model model (.clk(clk), .rsti(rsti), .vin(vin), .t1(t1), .v2(v2), .u1(u1), .u2(u2));
  scarp_cancel logic_block (.clk(clk), .pd(pd), .t1(t1), .v2(v2), .y(y), .valid(valid), .rsti(rsti));

  real dc = 0.0, amp = 0.0, cycles = 11.0, phase = 0.0;
  int clocks = 1024;
  string out = "model.codes";

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // input: the value that P1 holds at its end, the falling edge, set 1 ps before it
  function automatic real input_at(input real t_ns);
    return FS_VOLTS * (dc + amp * $sin(2.0 * PI * cycles / 1024.0 * t_ns / PERIOD_NS + phase * PI / 180.0));
  endfunction
  always @(posedge clk) begin
    #(PERIOD_NS / 2.0 - 0.001);
    vin = input_at($realtime + 0.001);
  end

  function automatic int ones(input logic [6:0] code);
    int n = 0;
    for (int k = 0; k < 7; k++) n += code[k];
    return n;
  endfunction

  initial begin
    int fd, written;
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("cycles=%f", cycles));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("out=%s", out));
    vin = 0.0;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", out);
    #530 pd = 1'b0;
    written = 0;
    // y is registered on the rising edge and read half a clock later
    while (written < clocks) begin
      @(negedge clk);
      #1;
      if (valid) begin
        $fdisplay(fd, "%.1f %0d %0d %0d %.17e %.17e", $realtime - 1.0, $signed(y), ones(t1), v2, u1, u2);
        written++;
      end
      if ($realtime > (clocks + 200) * PERIOD_NS) $fatal(1, "model_tb: VALID never rose");
    end
    $fclose(fd);
    $display("s_max = %.4f", model.s_max);
    $finish;
  end
endmodule
