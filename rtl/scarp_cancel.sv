// Cancellation network of the 1-1 MASH and its wake-up sequencer. The first-stage thermometer code
// is delayed by one clock and the second-stage bit is differentiated once and scaled by 7/4 (the
// inverse interstage gain, in units of 1/28 FS), so the output is y = 4(2k[n-1] - 7) + 7(v2[n] - v2[n-1]).
// PD is synchronised on release; RSTI holds the analog loops for 20 clocks after that and VALID rises on
// the 32nd rising CLK edge after PD falls, the two synchroniser edges included.
`timescale 1ns/1ps

module scarp_cancel (
  input  logic       clk,
  input  logic       pd,
  input  logic [6:0] t1,
  input  logic       v2,
  output logic [6:0] y,
  output logic       valid,
  output logic       rsti
);

  localparam int unsigned RESET_CLOCKS = 20;
  localparam int unsigned VALID_CLOCKS = 30;

  // reset synchroniser
  logic [1:0] pd_sync;
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else    pd_sync <= {pd_sync[0], 1'b0};
  end
  logic rst;
  assign rst = pd_sync[1];

  // wake-up counter
  logic [4:0] count, count_next;
  assign count_next = count == 5'd31 ? count : count + 5'd1;

  logic rsti_q, valid_q;
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      count   <= '0;
      rsti_q  <= 1'b1;
      valid_q <= 1'b0;
    end else begin
      count   <= count_next;
      rsti_q  <= count_next < 5'(RESET_CLOCKS);
      valid_q <= count_next >= 5'(VALID_CLOCKS);
    end
  end
  assign rsti  = rsti_q;
  assign valid = valid_q;

  // code capture
  // The comparators decide a few ns after the rising edge of CLK, and their latches hold the codes
  // for the rest of the clock, so the codes are taken on the falling edge, far from both.
  logic [6:0] t1_now, t1_last;
  logic       v2_now, v2_last;
  always_ff @(negedge clk or posedge rst) begin
    if (rst) begin
      t1_now <= '0;
      v2_now <= 1'b0;
    end else begin
      t1_now <= t1;
      v2_now <= v2;
    end
  end
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      t1_last <= '0;
      v2_last <= 1'b0;
    end else begin
      t1_last <= t1_now;
      v2_last <= v2_now;
    end
  end

  function automatic logic [2:0] ones(input logic [6:0] code);
    logic [2:0] sum;
    sum = '0;
    for (int i = 0; i < 7; i++) sum = sum + {2'b00, code[i]};
    return sum;
  endfunction

  // combination
  logic signed [6:0] stage1, stage2;
  assign stage1 = $signed({1'b0, ones(t1_last), 3'b000}) - 7'sd28;
  assign stage2 = v2_now == v2_last ? 7'sd0 : (v2_now ? 7'sd14 : -7'sd14);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) y <= '0;
    else     y <= stage1 + stage2;
  end

endmodule
