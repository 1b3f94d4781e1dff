// Okeweave controller reset test

`timescale 1ps/1ps

module reset_tb;

  localparam int T_SLOT = 100000;
  localparam int FIRST_EDGE = 50050;
  localparam int RESET_START = 10;
  localparam int RESET_END = 30050;
  localparam int SLOTS = 12;
  localparam int SETTLE = 500;
  localparam int FIRST_COUNT = 40;
  localparam int REPORTED = 20;

  wire        clk_bit, clk_sample;
  logic       rst_n = 1'b1;
  logic [1:0] mode = 2'd0;
  logic [7:0] dec = 8'd0;
  logic [7:0] code, arm;
  logic       valid;
  logic [3:0] signs, top, sample, sign;
  logic       join_en, tc_reset, trim_step, cmp_req, release_latches;

  okeweave_ctrl dut (.*, .\release (release_latches));

  bench_clocks clocks (.*);

  // Apply the reset before the first clock edge, while every flop is unknown
  initial begin
    #(RESET_START);
    rst_n = 1'b0;
    #(RESET_END - RESET_START);
    rst_n = 1'b1;
  end

  // Held decisions from a fixed pattern and a mode change every few slots,
  // both away from the clk_bit edges
  logic [15:0] pattern = 16'h5A3C;

  always @(negedge clk_bit) begin
    #1000;
    pattern = {pattern[14:0], pattern[15] ^ pattern[13]};
    dec = pattern[7:0];
  end

  initial begin
    #(FIRST_EDGE + 20000);
    forever begin
      #(3 * T_SLOT);
      mode = mode + 2'd1;
    end
  end

  // Count unknown output bits just after the reset is applied and after every
  // clk_bit edge from then on
  int unknown = 0;
  int samples = 0;

  task automatic count_unknown();
    logic [36:0] outputs;
    int found;
    outputs = {code, valid, signs, top, sample, sign, join_en, tc_reset, trim_step, cmp_req, arm, release_latches};
    found = 0;
    for (int b = 0; b < $bits(outputs); b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) found++;
    samples++;
    unknown += found;
    if (found > 0 && unknown - found < REPORTED)
      $display("UNKNOWN %0t %0d output bits: code %b valid %b signs %b top %b sample %b sign %b join %b tc_reset %b trim %b req %b arm %b release %b",
               $time, found, code, valid, signs, top, sample, sign, join_en, tc_reset, trim_step, cmp_req, arm, release_latches);
  endtask

  initial begin
    #(FIRST_COUNT);
    count_unknown();
  end

  always @(clk_bit) begin
    #(SETTLE);
    count_unknown();
  end

  // Dump the controller's nets once it runs, for the flow's power figure
  initial begin
    string path;
    if ($value$plusargs("vcd=%s", path)) begin
      #(FIRST_EDGE + T_SLOT);
      $dumpfile(path);
      $dumpvars(0, dut);
    end
  end

  initial begin
    #(FIRST_EDGE + SLOTS * T_SLOT);
    $display("samples = %0d", samples);
    $display("output_bits = %0d", samples * 37);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
