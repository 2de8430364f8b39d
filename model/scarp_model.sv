// Real-number model of the two integrators and both quantisers of the 1-1 MASH.
//
// Each integrator is written on its own differential output u (volts), as the plan's model section
// gives it (the review of the plan, case R2: a model on w = u/G applies G twice):
//
//   integ1:  u1[n+1] = beta1 * u1[n] + alpha1 * (vin[n] - vref * v1[n])
//            alpha1 = G1 / (1 + mu (1 + G1)),  beta1 = (1 + mu) / (1 + mu (1 + G1))
//   integ2:  u2[n+1] = beta2 * u2[n] + (Gs2 * u1[n] - Gd2 * vref * v1[n] - Gf2 * vref * v2[n]) / D2
//            D2 = 1 + mu2 (1 + G2tot),  G2tot = |Gs2| + |Gd2| + |Gf2|,  beta2 = (1 + mu2) / D2
//
// with mu and mu2 the inverses of OTA1's and OTA2's DC gains (each OTA on its own bias lines),
// vin = V(VINP) - V(VINN) and vref = V(REFP) - V(REFN) at the pins. Added to the ideal loop:
//   - settling: each step of u1 falls short of its settled value by the fraction settle1, each
//     step of u2 by settle2;
//   - the stage-1 DAC level v1 = sum_k (1 + e_k) (2 t1[k] - 1) / 7, with e_k the error of unit k's
//     charge against the mean of the seven (the input is sampled on all seven, so it sees the mean);
//   - comparator k of the flash trips at u1 = (k - 3) * vref / 7 + off_k, and the stage-2
//     comparator at u2 = off2 (field offv2);
//   - the OTAs' outputs are bounded at +-swing, which matters only to an overloaded loop.
//
// Timing follows clkgen and the transistors: the comparators decide on the rising CLK edge (the
// comparator clock rises as P2 falls), stage 1 samples the input and stage 2 samples u1 while CLK is
// high (P1), and both integrate on the falling edge (P2) with the codes decided at the rising edge.
// RSTI holds both integrators at zero; the comparators are enabled on the first falling edge after
// RSTI falls and the integrators one falling edge later, as in clkgen.
//
// Parameters are read from a file of "name = value" lines (a line starting with # is a comment);
// a missing, repeated, unknown or garbled field stops the simulation with $fatal.
`timescale 1ns/1ps

module scarp_model #(
  parameter string PARAMS = "model.params"
) (
  input  logic       clk,
  input  logic       rsti,
  input  real        vin,     // V(VINP) - V(VINN), volts
  output logic [6:0] t1,      // flash thermometer code, t1[k] from comparator k
  output logic       v2,      // stage-2 bit, 1 for +1
  output real        u1,      // OTA1 differential output, volts
  output real        u2       // OTA2 differential output, volts
);

  // parameters, from the file
  real vref, mu, g1, settle1, swing, mu2, settle2;
  real gs2, gd2, gf2;
  real off [0:6];
  real unit_err [0:6];
  real off2;

  // the file's fields, in this order in value[]
  localparam int NFIELDS = 25;
  string field [0:NFIELDS-1] = '{
    "vref", "mu", "g1", "settle1", "swing", "gs2", "gd2", "gf2",
    "off0", "off1", "off2", "off3", "off4", "off5", "off6",
    "e0", "e1", "e2", "e3", "e4", "e5", "e6", "offv2", "mu2", "settle2"
  };

  initial begin : read_parameters
    int fd, got, line_number, index;
    string line, name, rest, path;
    real number;
    real value [0:NFIELDS-1];
    int seen [0:NFIELDS-1];
    for (int i = 0; i < NFIELDS; i++) seen[i] = 0;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "scarp_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      // blank lines and comments
      got = $sscanf(line, "%s", name);
      if (got < 1 || name[0] == "#") continue;
      got = $sscanf(line, "%s = %f %s", name, number, rest);
      if (got != 2)
        $fatal(1, "scarp_model: %s:%0d: garbled line: %s", path, line_number, line);
      if (number != number)
        $fatal(1, "scarp_model: %s:%0d: %s is not a number", path, line_number, name);
      index = -1;
      for (int i = 0; i < NFIELDS; i++) if (field[i] == name) index = i;
      if (index < 0)
        $fatal(1, "scarp_model: %s:%0d: unknown field %s", path, line_number, name);
      if (seen[index] != 0)
        $fatal(1, "scarp_model: %s:%0d: %s given twice", path, line_number, name);
      seen[index] = line_number;
      value[index] = number;
    end
    $fclose(fd);
    for (int i = 0; i < NFIELDS; i++)
      if (seen[i] == 0) $fatal(1, "scarp_model: %s: field %s is missing", path, field[i]);
    vref = value[0];
    mu = value[1];
    g1 = value[2];
    settle1 = value[3];
    swing = value[4];
    gs2 = value[5];
    gd2 = value[6];
    gf2 = value[7];
    for (int k = 0; k < 7; k++) begin
      off[k] = value[8 + k];
      unit_err[k] = value[15 + k];
    end
    off2 = value[22];
    mu2 = value[23];
    settle2 = value[24];
    if (vref <= 0.0) $fatal(1, "scarp_model: vref must be positive");
    if (mu < 0.0) $fatal(1, "scarp_model: mu must not be negative");
    if (mu2 < 0.0) $fatal(1, "scarp_model: mu2 must not be negative");
    if (g1 <= 0.0) $fatal(1, "scarp_model: g1 must be positive");
    if (gf2 == 0.0) $fatal(1, "scarp_model: gf2 must not be zero");
    if (swing <= 0.0) $fatal(1, "scarp_model: swing must be positive");
    if (settle1 < 0.0 || settle1 >= 1.0) $fatal(1, "scarp_model: settle1 must lie in [0, 1)");
    if (settle2 < 0.0 || settle2 >= 1.0) $fatal(1, "scarp_model: settle2 must lie in [0, 1)");
  end

  // the integrators' coefficients, for an OTA of inverse gain m
  function automatic real alpha(input real m, input real g, input real gtot);
    return g / (1.0 + m * (1.0 + gtot));
  endfunction
  function automatic real beta(input real m, input real gtot);
    return (1.0 + m) / (1.0 + m * (1.0 + gtot));
  endfunction
  function automatic real abs(input real a);
    return a < 0.0 ? -a : a;
  endfunction
  function automatic real clip(input real u);
    return u > swing ? swing : (u < -swing ? -swing : u);
  endfunction

  // stage-1 DAC level in units of vref
  function automatic real dac1(input logic [6:0] code);
    real level;
    level = 0.0;
    for (int k = 0; k < 7; k++)
      level += (1.0 + unit_err[k]) * (code[k] ? 1.0 : -1.0) / 7.0;
    return level;
  endfunction

  // flash threshold of comparator k on u1: the ladder's tap difference (k - 3) vref / 7, which is
  // 2 G1 (k - 3) / 7 of full scale in the loop's units for the drawn G1 = 1/2
  function automatic real threshold(input int k);
    return (k - 3) * vref / 7.0 + off[k];
  endfunction

  // sequencing of clkgen: the comparators are enabled on the first falling edge after RSTI falls,
  // the integrators on the next, which is the first to integrate
  logic cmpen;
  real  s_max;           // largest |g (w1 - v1)|, the stage-2 input in units of its DAC step (R8)

  initial begin
    t1 = 7'b0;
    v2 = 1'b0;
    u1 = 0.0;
    u2 = 0.0;
    s_max = 0.0;
  end

  // decisions on the rising edge
  always @(posedge clk) begin
    if (cmpen) begin
      for (int k = 0; k < 7; k++) t1[k] <= u1 > threshold(k);
      v2 <= u2 > off2;
    end
  end

  // integration on the falling edge, with the input and u1 as sampled at the end of P1
  always @(negedge clk or posedge rsti) begin
    if (rsti) begin
      cmpen <= 1'b0;
      u1 = 0.0;
      u2 = 0.0;
    end else begin
      if (cmpen) begin : integrate
        real v1, g2tot, d2, s, u1_settled, u2_settled;
        v1 = dac1(t1);
        g2tot = abs(gs2) + abs(gd2) + abs(gf2);
        d2 = 1.0 + mu2 * (1.0 + g2tot);
        s = (gs2 * u1 - gd2 * vref * v1) / (gf2 * vref);
        if (abs(s) > s_max) s_max = abs(s);
        u2_settled = beta(mu2, g2tot) * u2 + (gs2 * u1 - gd2 * vref * v1 - gf2 * vref * (v2 ? 1.0 : -1.0)) / d2;
        u2 = clip(u2_settled - settle2 * (u2_settled - u2));
        u1_settled = beta(mu, g1) * u1 + alpha(mu, g1, g1) * (vin - vref * v1);
        u1 = clip(u1_settled - settle1 * (u1_settled - u1));
      end else begin
        u1 = 0.0;
        u2 = 0.0;
      end
      cmpen <= 1'b1;
    end
  end

endmodule
