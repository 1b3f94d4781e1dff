// Okeweave controller testbench

`timescale 1ps/1ps

module ctrl_tb;

  localparam real LSB = 9.375e-3;
  localparam int T_BIT = 6250;
  localparam int T_SLOT = 100000;
  localparam int T0_ARMING = 50050;
  localparam int DECISION_DELAY = 3000;
  localparam int MAX_SLOTS = 1024;

  logic       clk_bit = 1'b0, clk_sample = 1'b0, rst_n = 1'b0;
  logic [1:0] mode;
  logic [7:0] code, arm;
  logic       valid;
  logic [3:0] signs, top, sample, sign;
  logic       join_en, tc_reset, trim_step, cmp_req, release_latches;

  // decision latches: up and dn per latch, dec is the up state
  logic [7:0] up = 8'd0, dn = 8'd0;
  wire  [7:0] dec = up;

  okeweave_ctrl dut (.*, .\release (release_latches));

  real    x_table [-1:MAX_SLOTS];
  int     mode_table [-1:MAX_SLOTS];
  int     last_slot;
  real    x_now = 0.0;
  real    held [4];
  real    y = 0.0;
  int     errors = 0;

  // read the slot table: one line "x mode" a slot from slot -1
  initial begin
    string path;
    int file, count;
    if (!$value$plusargs("slots=%s", path)) $fatal(1, "no +slots=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    last_slot = -2;
    while (!$feof(file)) begin
      real value;
      int m;
      count = $fscanf(file, "%f %d\n", value, m);
      if (count == 2) begin
        last_slot++;
        x_table[last_slot] = value;
        mode_table[last_slot] = m;
      end else if (count > 0)
        $fatal(1, "bad line in %s", path);
    end
    $fclose(file);
    if (last_slot < 0) $fatal(1, "%s holds no slot after the arming slot", path);
    $display("TABLE slots %0d", last_slot + 2);
  end

  // clocks and reset as in the bench frame
  initial begin
    #50;
    forever begin
      clk_bit = 1'b1;
      #(T_BIT / 2);
      clk_bit = 1'b0;
      #(T_BIT - T_BIT / 2);
    end
  end

  initial begin
    #(T0_ARMING - 3125);
    forever begin
      clk_sample = 1'b1;
      #(T_SLOT / 2);
      clk_sample = 1'b0;
      #(T_SLOT / 2);
    end
  end

  initial begin
    #10000 rst_n = 1'b1;
  end

  // input and mode holds
  initial begin
    #1;
    mode = 2'(mode_table[-1]);
    for (int s = -1; s <= last_slot; s++) begin
      longint t0;
      t0 = T0_ARMING + (s + 1) * T_SLOT;
      if (longint'($time) < t0 - 58000) #(t0 - 58000 - longint'($time));
      x_now = x_table[s];
      if (longint'($time) < t0 - 18000) #(t0 - 18000 - longint'($time));
      mode = 2'(mode_table[s]);
    end
  end

  // behavioural array: signed charge per subset, joined by the mean
  for (genvar k = 0; k < 4; k++) begin : subset
    always @(negedge top[k]) begin
      if (!sample[k]) begin
        $display("ERROR %0t subset %0d sampled with its switch open", $time, k);
        errors++;
      end
      held[k] = sign[k] ? x_now : -x_now;
    end

    always @(sign[k])
      if (sample[k] && rst_n) begin
        $display("ERROR %0t sign %0d changed while tracking", $time, k);
        errors++;
      end
  end

  always @(posedge join_en) begin
    if (top !== 4'b0000 || sample !== 4'b0000) begin
      $display("ERROR %0t join with top %b sample %b", $time, top, sample);
      errors++;
    end
    y = (held[0] + held[1] + held[2] + held[3]) / 4.0;
  end

  // comparator: y against the DAC value that the set latches imply, latch i
  // stepping group i - 1
  function automatic real dac_value();
    real value = 0.0;
    for (int g = 0; g < 7; g++)
      value += (real'(up[g + 1]) - real'(dn[g + 1])) * (2.0 ** g) * LSB;
    return value;
  endfunction

  always @(posedge cmp_req) begin
    real threshold;
    logic [7:0] armed_latch;
    if (!join_en || tc_reset || !trim_step || release_latches) begin
      $display("ERROR %0t request with join %b tc_reset %b trim_step %b release %b",
               $time, join_en, tc_reset, trim_step, release_latches);
      errors++;
    end
    // Read the pointer a picosecond later, once every output of this edge has
    // settled in the zero-delay simulation
    #1 threshold = dac_value();
    armed_latch = arm;
    if (!$onehot(armed_latch)) begin
      $display("ERROR %0t request with arm %b", $time, armed_latch);
      errors++;
    end
    #(DECISION_DELAY - 1);
    for (int i = 0; i < 8; i++)
      if (armed_latch[i] && !up[i] && !dn[i]) begin
        up[i] = y > threshold;
        dn[i] = !(y > threshold);
      end
  end

  always @(posedge release_latches) begin
    up = 8'd0;
    dn = 8'd0;
  end

  // rule checks on every edge after reset
  always @(clk_bit) begin
    if ($time > 1000) begin
      if ((^{code, valid, signs, top, sample, sign, join_en, tc_reset,
            trim_step, cmp_req, arm, release_latches}) === 1'bx) begin
        $display("XCHECK %0t unknown output code %b valid %b signs %b top %b sample %b sign %b join %b tc_reset %b trim %b req %b arm %b release %b", $time, code, valid, signs, top, sample, sign, join_en, tc_reset, trim_step, cmp_req, arm, release_latches);
        errors++;
      end
      if (arm != 0 && !$onehot(arm)) begin
        $display("ERROR %0t arm %b is not one-hot", $time, arm);
        errors++;
      end
      if (arm != 0 && (release_latches || sample != 0)) begin
        $display("ERROR %0t arm %b with release %b and subsets %b tracking", $time, arm, release_latches, sample);
        errors++;
      end
      if ((up | dn) != 0 && sample != 0) begin
        $display("ERROR %0t reference step while subsets %b track", $time, sample);
        errors++;
      end
      if (!rst_n && (sample != 0 || top != 4'hF || valid || arm != 0 || !release_latches || cmp_req)) begin
        $display("ERROR %0t active in reset", $time);
        errors++;
      end
    end
  end

  // report conversions
  always @(posedge valid)
    $display("CONV %0t %0d %0d", $time, code, signs);

  initial begin
    #2;
    wait (last_slot >= 0);
    #(T0_ARMING + (last_slot + 2) * T_SLOT - $time);
    $display("DONE errors %0d", errors);
    $finish;
  end

endmodule
