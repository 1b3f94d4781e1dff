// Controller against its reference structure

`timescale 1ps/1ps

module ctrl_equivalence_tb;

  localparam int T_BIT = 6250;
  localparam int CYCLES_PER_SLOT = 16;

  logic       clk_bit = 1'b0, clk_sample = 1'b0, rst_n = 1'b0;
  logic [1:0] mode = 2'd0;
  logic       decision = 1'b0;

  logic [42:0] ports, reference;
  int slots = 400, irregular = 400, seed = 1;
  int checks = 0, mismatches = 0;

  okeweave_ctrl dut (
    .clk_bit, .clk_sample, .rst_n, .mode, .decision,
    .code(ports[42:35]), .valid(ports[34]), .signs(ports[33:30]), .top(ports[29:26]),
    .sample(ports[25:22]), .sign(ports[21:18]), .join_en(ports[17]), .tc_reset(ports[16]),
    .up(ports[15:9]), .dn(ports[8:2]), .trim_step(ports[1]), .cmp_req(ports[0]));

  okeweave_ctrl_reference golden (
    .clk_bit, .clk_sample, .rst_n, .mode, .decision,
    .code(reference[42:35]), .valid(reference[34]), .signs(reference[33:30]), .top(reference[29:26]),
    .sample(reference[25:22]), .sign(reference[21:18]), .join_en(reference[17]), .tc_reset(reference[16]),
    .up(reference[15:9]), .dn(reference[8:2]), .trim_step(reference[1]), .cmp_req(reference[0]));

  always #(T_BIT / 2) clk_bit = ~clk_bit;

  // Compare every port 1 ps after each clock edge and again in mid phase
  task automatic compare(input string where);
    checks++;
    if (ports !== reference) begin
      mismatches++;
      if (mismatches <= 20)
        $display("MISMATCH %0t ps %s: %b against %b", $time, where, ports, reference);
    end
  endtask

  always @(clk_bit) begin
    #1 compare("edge");
    #(T_BIT / 4) compare("phase");
  end

  // Decisions change at a random point of each cycle, clear of the edges
  always @(posedge clk_bit) begin
    #(1000 + $urandom % 4800) decision = $urandom % 2;
  end

  // Slot edges sit half a cycle ahead of a rising clk_bit edge
  task automatic slot_edge(input int cycles, input int high);
    @(posedge clk_bit);
    #(T_BIT / 2);
    clk_sample = 1'b1;
    mode = $urandom % 4;
    repeat (high) @(posedge clk_bit);
    #(T_BIT / 2);
    clk_sample = 1'b0;
    repeat (cycles - high - 1) @(posedge clk_bit);
  endtask

  // Assert the reset at a random point of a cycle for a few cycles
  task automatic pulse_reset();
    #(100 + $urandom % (T_BIT - 200));
    rst_n = 1'b0;
    repeat (1 + $urandom % 3) @(posedge clk_bit);
    #(100 + $urandom % (T_BIT - 200));
    rst_n = 1'b1;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("slots=%d", slots));
    void'($value$plusargs("irregular=%d", irregular));
    void'($urandom(seed));

    // Apply the reset before the first edge, while every flop is unknown
    #30;
    rst_n = 1'b0;
    #20000;
    rst_n = 1'b1;

    // Regular slot frame with a reset every few dozen slots
    $display("regular frame: %0d slots", slots);
    for (int s = 0; s < slots; s++) begin
      slot_edge(CYCLES_PER_SLOT, CYCLES_PER_SLOT / 2);
      if ($urandom % 40 == 0)
        fork pulse_reset(); join_none
    end

    // Irregular slots, from one cycle to twice the frame
    $display("irregular frame: %0d slots", irregular);
    for (int s = 0; s < irregular; s++) begin
      int cycles;
      cycles = 2 + $urandom % (2 * CYCLES_PER_SLOT);
      slot_edge(cycles, 1 + $urandom % (cycles - 1));
      if ($urandom % 25 == 0)
        fork pulse_reset(); join_none
    end

    repeat (4) @(posedge clk_bit);
    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
