// Self-checking bench of the cancellation network and wake-up sequencer (rtl/scarp_cancel.sv), driven
// by the stage codes of the real-number model (model/scarp_model.sv) with the design's nominal
// parameters (benches/logic_tb.params, or +params=FILE). The expected outputs are worked out here
// from the specification, not from the RTL:
//   Y     y = 4 (2 k[n-1] - 7) + 7 (v2[n] - v2[n-1]), with k the ones of t1 and v2 = +-1, the codes
//         of clock n taken on its falling CLK edge; y of falling edges n-1 and n is registered on the
//         rising edge after falling edge n, 7-bit two's complement, every bit checked on every clock
//         while VALID is expected high, 1 ns after each rising and each falling edge;
//   RSTI  high while PD is high; after PD falls, high until the 22nd rising CLK edge (20 clocks after
//         the synchronised release, which is the second), falling exactly on that edge;
//   VALID low while PD is high; rising exactly on the 32nd rising CLK edge after PD falls.
// The levels are checked 1 ns after every clock edge and 1 ps after PD rises; every change of RSTI
// and VALID is checked against the edge or the PD rise that must cause it. PD falls at twelve phases of
// the clock, 3 ps either side of a rising and of a falling edge among them, and rises again at
// other phases: in mid-conversion, before RSTI falls, after RSTI fell and before VALID, 3 ps before
// and 3 ps after the edge on which VALID rises, and once for less than a clock. The inputs are DC
// levels out to -0.995 and +0.995 FS and sines of 0.8 to 0.99 FS; every value that y can take must
// be seen.
// Prints each failed check (the first MAX_PRINTED), the codes seen, and then the summary line
//   logic_tb: N failed checks of M
`timescale 1ns/1ps

module logic_tb;
  localparam real PERIOD_NS = 100.0;
  localparam real FS_VOLTS = 0.8;
  localparam real PI = 3.14159265358979323846;
  localparam real CHECK_NS = 1.0;       // checks after each clock edge
  localparam int RSTI_EDGE = 22;        // rising edge after PD falls on which RSTI falls
  localparam int VALID_EDGE = 32;       // rising edge after PD falls on which VALID rises
  localparam int MAX_FALLS = 20000;     // falling edges the record can hold
  localparam int MAX_PRINTED = 200;
  localparam real LIMIT_NS = 1.0e6;     // the plan below takes 0.42 ms

  logic clk = 1'b0;
  logic pd;
  logic [6:0] t1, y;
  logic v2, valid, rsti;
  real vin = 0.0, u1, u2;

  scarp_model #(.PARAMS("benches/logic_tb.params")) model (
    .clk(clk), .rsti(rsti), .vin(vin), .t1(t1), .v2(v2), .u1(u1), .u2(u2));
  scarp_cancel dut (.clk(clk), .pd(pd), .t1(t1), .v2(v2), .y(y), .valid(valid), .rsti(rsti));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // input: dc + amp sin(), in units of the nominal full scale; the integration at a falling edge
  // takes the value set at the rising edge before it
  real dc = 0.0, amp = 0.0, cycles = 11.0;
  always @(posedge clk)
    vin = FS_VOLTS * (dc + amp * $sin(2.0 * PI * cycles / 1024.0 * ($realtime + PERIOD_NS / 2.0) / PERIOD_NS));

  // failed checks
  int checks = 0, failures = 0;
  bit started = 1'b0;
  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_PRINTED) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  // PD and the rising edges since it fell
  int edges = 0;
  realtime edge_at = -1.0, pd_rose_at = -1.0;
  always @(negedge pd) edges = 0;
  always @(posedge pd) pd_rose_at = $realtime;
  always @(posedge clk) begin
    edge_at = $realtime;
    if (pd === 1'b0) edges++;
  end

  // the stage codes, as taken at every falling edge
  int falls = 0;
  int ones_at [0:MAX_FALLS];
  int sign_at [0:MAX_FALLS];
  always @(negedge clk) begin
    int n;
    falls++;
    if (falls > MAX_FALLS) $fatal(1, "logic_tb: more than %0d falling edges", MAX_FALLS);
    n = 0;
    for (int k = 0; k < 7; k++) if (t1[k] === 1'b1) n++;
    ones_at[falls] = (^t1 === 1'bx) ? -1 : n;
    sign_at[falls] = v2 === 1'b1 ? 1 : (v2 === 1'b0 ? -1 : 0);
  end

  // RSTI and VALID against PD and the edges counted since it fell
  task automatic check_levels(input string where);
    logic want_rsti, want_valid;
    want_rsti = pd !== 1'b0 || edges < RSTI_EDGE;
    want_valid = pd === 1'b0 && edges >= VALID_EDGE;
    checks += 2;
    if (rsti !== want_rsti)
      fail($sformatf("RSTI %b, expected %b, PD %b, %0d rising edges after PD fell (%s)",
                     rsti, want_rsti, pd, edges, where));
    if (valid !== want_valid)
      fail($sformatf("VALID %b, expected %b, PD %b, %0d rising edges after PD fell (%s)",
                     valid, want_valid, pd, edges, where));
  endtask

  // every bit of Y against the expected value
  task automatic check_y(input int want, input string where);
    logic [6:0] bits;
    bits = want[6:0];
    for (int b = 0; b < 7; b++) begin
      checks++;
      if (y[b] !== bits[b])
        fail($sformatf("Y[%0d] %b, expected %b: Y %b, expected %b (y %0d) (%s)",
                       b, y[b], bits[b], y, bits, want, where));
    end
  endtask

  // the expected y and what the codes covered
  int y_want;
  bit y_live = 1'b0;
  int seen_y [-42:42];
  int seen_ones [0:7];
  initial begin
    for (int i = -42; i <= 42; i++) seen_y[i] = 0;
    for (int i = 0; i <= 7; i++) seen_ones[i] = 0;
  end

  always @(posedge clk) begin
    #(CHECK_NS);
    y_live = 1'b0;
    if (started) begin
      check_levels("after a rising edge");
      if (pd === 1'b0 && edges >= VALID_EDGE) begin
        checks++;
        if (ones_at[falls - 1] < 0 || sign_at[falls] == 0 || sign_at[falls - 1] == 0) begin
          fail($sformatf("unknown stage codes from the model at falling edges %0d and %0d",
                         falls - 1, falls));
        end else begin
          y_want = 4 * (2 * ones_at[falls - 1] - 7) + 7 * (sign_at[falls] - sign_at[falls - 1]);
          if (y_want < -42 || y_want > 42) fail($sformatf("expected y %0d out of range", y_want));
          else begin
            y_live = 1'b1;
            seen_y[y_want]++;
            seen_ones[ones_at[falls - 1]]++;
            check_y(y_want, "after a rising edge");
          end
        end
      end
    end
  end

  always @(negedge clk) begin
    #(CHECK_NS);
    if (started) begin
      check_levels("after a falling edge");
      if (y_live && pd === 1'b0 && edges >= VALID_EDGE) check_y(y_want, "after a falling edge, held");
    end
  end

  // PD acts at once
  always @(posedge pd) begin
    #0.001;
    if (started) check_levels("1 ps after PD rose");
  end

  // each change of RSTI and VALID, with its cause
  always @(rsti) if (started) begin
    checks++;
    if (rsti === 1'b0) begin
      if (!(pd === 1'b0 && edges == RSTI_EDGE && $realtime == edge_at))
        fail($sformatf("RSTI fell with PD %b, %0d rising edges after PD fell, %0.3f ns after the last",
                       pd, edges, $realtime - edge_at));
    end else if (rsti === 1'b1) begin
      if (!(pd === 1'b1 && $realtime == pd_rose_at))
        fail($sformatf("RSTI rose with PD %b, %0.3f ns after PD last rose", pd, $realtime - pd_rose_at));
    end else fail($sformatf("RSTI went to %b", rsti));
  end

  always @(valid) if (started) begin
    checks++;
    if (valid === 1'b1) begin
      if (!(pd === 1'b0 && edges == VALID_EDGE && $realtime == edge_at))
        fail($sformatf("VALID rose with PD %b, %0d rising edges after PD fell, %0.3f ns after the last",
                       pd, edges, $realtime - edge_at));
    end else if (valid === 1'b0) begin
      if (!(pd === 1'b1 && $realtime == pd_rose_at))
        fail($sformatf("VALID fell with PD %b, %0.3f ns after PD last rose", pd, $realtime - pd_rose_at));
    end else fail($sformatf("VALID went to %b", valid));
  end

  // One release: PD falls release_ns after a rising edge, with the input dc_fs + amp_fs sin() of
  // cyc cycles in 1024 clocks; it rises again assert_ns after the rising edge 'clocks' after its fall
  // and stays high through 'hold' more rising edges.
  int releases = 0;
  task automatic wake(input real release_ns, input real dc_fs, input real amp_fs, input real cyc,
                         input int clocks, input real assert_ns, input int hold);
    @(posedge clk);
    #(release_ns);
    dc = dc_fs;
    amp = amp_fs;
    cycles = cyc;
    pd = 1'b0;
    releases++;
    repeat (clocks) @(posedge clk);
    #(assert_ns);
    pd = 1'b1;
    repeat (hold) @(posedge clk);
  endtask

  initial begin
    pd = 1'bx;
    #1 pd = 1'b1;
    #1 started = 1'b1;
    repeat (5) @(posedge clk);
    //       PD falls  input: dc     amp    cycles  edges  PD rises hold
    wake(     0.003,          0.0,   0.95,  11.0,   1132,  30.0,    4);  // 3 ps after a rising edge
    wake(    99.997,         -0.97,  0.0,   0.0,     300,   0.003,  3);  // 3 ps before one
    wake(    49.997,          0.97,  0.0,   0.0,     300,  99.997,  5);  // 3 ps before a falling edge
    wake(    50.003,          0.0,   0.0,   0.0,     300,  49.997,  2);  // 3 ps after one
    wake(    12.5,           -0.995, 0.0,   0.0,     300,  50.003,  6);
    wake(    25.0,            0.995, 0.0,   0.0,     300,  75.0,    0);  // PD high for 37.5 ns
    wake(    37.5,            0.0,   0.99,   5.0,   1100,  62.5,    3);
    wake(    62.5,           -0.5,   0.0,   0.0,      12,  40.0,    2);  // before RSTI falls
    wake(    75.0,            0.5,   0.0,   0.0,      27,  20.0,    2);  // after RSTI fell, before VALID
    wake(    87.5,            0.3,   0.0,   0.0,      31,  99.997,  3);  // 3 ps before VALID's edge
    wake(    30.0,           -0.2,   0.0,   0.0,      32,   0.003,  2);  // 3 ps after VALID's edge
    wake(    70.0,            0.1,   0.8,  11.0,     300,  10.0,    3);
    #(PERIOD_NS);
    report();
    $finish;
  end

  task automatic report;
    string list;
    int missing;
    list = "";
    for (int k = 0; k <= 7; k++) list = {list, $sformatf(" %0d:%0d", k, seen_ones[k])};
    $display("logic_tb: %0d releases; clocks checked by stage-1 ones k[n-1]:%s", releases, list);
    // y = 8 k - 28 + 14 d with k in 0..7 and d in -1..1 takes 24 distinct values
    missing = 0;
    list = "";
    for (int k = 0; k <= 7; k++)
      for (int d = -1; d <= 1; d++) begin
        checks++;
        if (seen_y[8 * k - 28 + 14 * d] == 0) begin
          missing++;
          list = {list, $sformatf(" %0d", 8 * k - 28 + 14 * d)};
        end
      end
    if (missing > 0) fail($sformatf("the codes never gave y of%s", list));
    else $display("logic_tb: every one of the 24 values of y seen");
    if (failures > MAX_PRINTED) $display("logic_tb: %0d more failed checks not printed", failures - MAX_PRINTED);
    $display("logic_tb: %0d failed checks of %0d", failures, checks);
  endtask

  initial begin
    #(LIMIT_NS);
    $fatal(1, "logic_tb: still running at %0.0f ns", LIMIT_NS);
  end
endmodule
