// Okeweave controller for d_cosim

`timescale 1ps/1ps

// The outputs are split in two ports because ngspice's Icarus shim packs each
// port into 32-bit words and hangs on a wider one. Listed in order, the two
// ports read as one 43-bit vector {core, result}, MSB first.
module okeweave_cosim (
  input  logic [5:0]  in,
  output logic [29:0] core,
  output logic [12:0] result
);

  logic [7:0] code;
  logic       valid;
  logic [3:0] signs, top, sample, sign;
  logic       join_en, tc_reset, trim_step, cmp_req;
  logic [6:0] up, dn;

  okeweave_ctrl ctrl (
    .clk_bit    (in[4]),
    .clk_sample (in[3]),
    .rst_n      (in[5]),
    .mode       (in[2:1]),
    .decision   (in[0]),
    .code, .valid, .signs, .top, .sample, .sign, .join_en, .tc_reset,
    .up, .dn, .trim_step, .cmp_req
  );

  assign core   = {top, sample, sign, join_en, tc_reset, up, dn, trim_step, cmp_req};
  assign result = {code, valid, signs};

endmodule
