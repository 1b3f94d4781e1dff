// Okeweave controller for d_cosim

`timescale 1ps/1ps

// The outputs are split in two ports because ngspice's Icarus shim packs each
// port into 32-bit words and hangs on a wider one. Listed in order, the two
// ports read as one 38-bit vector {core, result}, MSB first.
module okeweave_cosim (
  input  logic [12:0] in,
  output logic [24:0] core,
  output logic [12:0] result
);

  logic [7:0] code, arm;
  logic       valid;
  logic [3:0] signs, top, sample, sign;
  logic       join_en, tc_reset, trim_step, cmp_req, release_latches;

  okeweave_ctrl ctrl (
    .clk_bit    (in[11]),
    .clk_sample (in[10]),
    .rst_n      (in[12]),
    .mode       (in[9:8]),
    .dec        (in[7:0]),
    .code, .valid, .signs, .top, .sample, .sign, .join_en, .tc_reset,
    .trim_step, .cmp_req, .arm, .\release (release_latches)
  );

  assign core   = {top, sample, sign, join_en, tc_reset, trim_step, cmp_req, arm, release_latches};
  assign result = {code, valid, signs};

endmodule
