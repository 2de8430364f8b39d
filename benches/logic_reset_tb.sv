// Reset test of the cancellation network (rtl/scarp_cancel.sv): output bits (Y[6:0], VALID, RSTI)
// that are unknown (x or z) after PD is asserted. Three copies start from Icarus's unknown state
// with PD unknown, share CLK and PD, and differ in their inputs t1 and v2:
//   x_inputs     unknown throughout;
//   x_in_reset   unknown while PD is high, driven while PD is low;
//   driven       driven throughout, a fixed-seed sequence of thermometer codes and bits.
// PD rises 1 ns after the start (the clock first rises at 50 ns), stays high for 6 clocks, falls
// 30 ns after a rising edge, and 40 rising edges later rises again in mid-conversion, 70 ns after a
// rising edge, for 4.6 clocks and a second release. The outputs are sampled 1 ps after each PD rise
// and 1 ns after every rising CLK edge from the first PD rise to 40 edges after the second release:
// every bit of every copy while PD is high, and after a release VALID and RSTI of every copy and Y
// of the copies with driven codes. Y of x_inputs is sampled only on the first two edges after a
// release: its codes are taken on the falling edges from the synchronised release (the second
// rising edge) on, so Y holds unknown codes from the third.
// Prints each unknown bit (the first MAX_PRINTED) and then the summary line
//   logic_reset_tb: N unknown output bits of M sampled
`timescale 1ns/1ps

module logic_reset_tb;
  localparam real PERIOD_NS = 100.0;
  localparam int RESET_CLOCKS = 6;      // rising edges with PD high
  localparam int AFTER_CLOCKS = 40;     // rising edges sampled after each release, past VALID's 32nd
  localparam int Y_KNOWN_EDGES = 2;     // edges after a release on which Y of x_inputs is sampled
  localparam int MAX_PRINTED = 100;
  localparam real LIMIT_NS = 2.0e4;

  logic clk = 1'b0;
  logic pd;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // driven codes: k ones and a bit, new 5 ns after each rising edge, as the comparators decide
  int seed = 7;
  logic [6:0] code;
  logic bit2;
  initial begin
    code = 7'b0;
    bit2 = 1'b0;
    forever begin
      @(posedge clk);
      #5;
      code = 7'((1 << ($unsigned($random(seed)) % 8)) - 1);
      bit2 = $random(seed) & 1;
    end
  end

  logic [6:0] t1_x, t1_r;
  logic v2_x, v2_r;
  assign t1_x = 7'bx;
  assign v2_x = 1'bx;
  assign t1_r = pd === 1'b0 ? code : 7'bx;
  assign v2_r = pd === 1'b0 ? bit2 : 1'bx;

  logic [6:0] y [0:2];
  logic valid [0:2], rsti [0:2];
  scarp_cancel x_inputs (.clk(clk), .pd(pd), .t1(t1_x), .v2(v2_x),
                         .y(y[0]), .valid(valid[0]), .rsti(rsti[0]));
  scarp_cancel x_in_reset (.clk(clk), .pd(pd), .t1(t1_r), .v2(v2_r),
                           .y(y[1]), .valid(valid[1]), .rsti(rsti[1]));
  scarp_cancel driven (.clk(clk), .pd(pd), .t1(code), .v2(bit2),
                       .y(y[2]), .valid(valid[2]), .rsti(rsti[2]));
  string names [0:2] = '{"x_inputs", "x_in_reset", "driven"};

  int sampled = 0, unknown = 0;
  task automatic count(input int copy, input string what, input logic value, input string where);
    sampled++;
    if (value === 1'bx || value === 1'bz) begin
      unknown++;
      if (unknown <= MAX_PRINTED)
        $display("UNKNOWN %0.3f ns: %s of %s is %b (%s)", $realtime, what, names[copy], value, where);
    end
  endtask

  // samples one copy; Y only if asked
  task automatic sample(input int copy, input bit with_y, input string where);
    if (with_y)
      for (int b = 0; b < 7; b++) count(copy, $sformatf("Y[%0d]", b), y[copy][b], where);
    count(copy, "VALID", valid[copy], where);
    count(copy, "RSTI", rsti[copy], where);
  endtask

  // rising edges since PD fell; sampling runs from the first PD rise to the end of the plan
  int edges = 0;
  bit sampling = 1'b0;
  always @(negedge pd) edges = 0;

  always @(posedge clk) begin
    if (pd === 1'b0) edges++;
    #1;
    if (sampling) begin
      if (pd === 1'b1) begin
        for (int c = 0; c < 3; c++) sample(c, 1'b1, $sformatf("PD high, %0d edges", edges));
      end else begin
        sample(0, edges <= Y_KNOWN_EDGES, $sformatf("%0d edges after PD fell", edges));
        sample(1, 1'b1, $sformatf("%0d edges after PD fell", edges));
        sample(2, 1'b1, $sformatf("%0d edges after PD fell", edges));
      end
    end
  end

  always @(posedge pd) begin
    #0.001;
    for (int c = 0; c < 3; c++) sample(c, 1'b1, "1 ps after PD rose");
  end

  initial begin
    pd = 1'bx;
    #1;
    pd = 1'b1;
    sampling = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    #30 pd = 1'b0;
    repeat (AFTER_CLOCKS) @(posedge clk);
    #70 pd = 1'b1;
    repeat (RESET_CLOCKS - 1) @(posedge clk);
    #30 pd = 1'b0;
    repeat (AFTER_CLOCKS) @(posedge clk);
    #2;
    sampling = 1'b0;
    if (unknown > MAX_PRINTED)
      $display("logic_reset_tb: %0d more unknown bits not printed", unknown - MAX_PRINTED);
    $display("logic_reset_tb: %0d unknown output bits of %0d sampled", unknown, sampled);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $fatal(1, "logic_reset_tb: still running at %0.0f ns", LIMIT_NS);
  end
endmodule
