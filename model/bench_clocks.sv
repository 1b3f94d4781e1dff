// Okeweave bench clocks

`timescale 1ps/1ps

// clk_bit rises first at 50 ps and clk_sample at 46.925 ns, half a bit cycle
// ahead of a slot's first clk_bit edge, as in the whole-converter decks
module bench_clocks (
  output logic clk_bit,
  output logic clk_sample
);

  localparam int T_BIT = 6250;
  localparam int T_SLOT = 100000;
  localparam int FIRST_BIT = 50;
  localparam int FIRST_SAMPLE = 46925;

  initial begin
    clk_bit = 1'b0;
    #(FIRST_BIT);
    forever begin
      clk_bit = 1'b1;
      #(T_BIT / 2);
      clk_bit = 1'b0;
      #(T_BIT - T_BIT / 2);
    end
  end

  initial begin
    clk_sample = 1'b0;
    #(FIRST_SAMPLE);
    forever begin
      clk_sample = 1'b1;
      #(T_SLOT / 2);
      clk_sample = 1'b0;
      #(T_SLOT / 2);
    end
  end

endmodule
