// Okeweave controller logic bench

`timescale 1ps/1ps

module logic_tb;

  localparam int T_BIT = 6250;
  localparam int T_SLOT = 100000;
  localparam int FIRST_EDGE = 50050;
  localparam int TCTRL = 700;
  localparam real LSB = 9.375e-3;
  localparam real VCM = 0.6;
  localparam logic [15:0] SEED = 16'hACE1;

  localparam int MAX_SLOTS = 256;
  localparam int MAX_WINDOWS = 128;
  localparam int MAX_EVENTS = 256;
  localparam int SEGMENTS = 4;
  localparam int REPORTED = 20;

  wire        clk_bit, clk_sample;
  logic       rst_n = 1'b0;
  logic [1:0] mode = 2'd0;
  logic [7:0] code;
  logic       valid;
  logic [3:0] signs;

  real inp = VCM, inn = VCM;

  bench_clocks clocks (.*);

  // Controller outputs reach the core after the typical clock-to-output bound
  okeweave_macro macro (.INP(inp), .INN(inn), .tctrl(TCTRL), .*);

  // Window modes of each segment after its reset, and where a reset cuts its
  // last window (slot -1 for none)
  string segment_modes [SEGMENTS];
  int    cut_slot [SEGMENTS];
  int    cut_cycle [SEGMENTS];

  task automatic define_segments();
    segment_modes[0] = "001020311213223302";
    cut_slot[0] = 1;
    cut_cycle[0] = 7;
    segment_modes[1] = "23101";
    cut_slot[1] = 1;
    cut_cycle[1] = 5;
    segment_modes[2] = "1200";
    cut_slot[2] = 0;
    cut_cycle[2] = 9;
    segment_modes[3] = "3021";
    cut_slot[3] = -1;
    cut_cycle[3] = 0;
  endtask

  function automatic int segment_mode(input int g, input int w);
    string text;
    text = segment_modes[g];
    return text[w] - "0";
  endfunction

  function automatic int segment_length(input int g);
    string text;
    text = segment_modes[g];
    return text.len();
  endfunction

  // Expected conversions, input per slot, mode and reset events
  int  window_count = 0;
  int  window_valid [MAX_WINDOWS];
  int  window_code [MAX_WINDOWS];
  int  window_signs [MAX_WINDOWS];
  real slot_x [MAX_SLOTS];
  int  mode_count = 0;
  int  mode_time [MAX_EVENTS];
  int  mode_value [MAX_EVENTS];
  int  reset_count = 0;
  int  reset_time [MAX_EVENTS];
  logic reset_level [MAX_EVENTS];
  int  end_time;

  function automatic int slot_edge(input int slot);
    return FIRST_EDGE + slot * T_SLOT;
  endfunction

  function automatic int window_size(input int m);
    return m == 1 ? 2 : (m == 2 ? 4 : 1);
  endfunction

  // Sign bits b(s), by the recurrence b(s+16) = b(s) ^ b(s+2) ^ b(s+3) ^ b(s+5)
  // of x^16 + x^14 + x^13 + x^11 + 1, from the bits of the seed
  logic sign_bit [MAX_SLOTS + 16];

  task automatic make_sign_bits();
    for (int s = 0; s < 16; s++) sign_bit[s] = SEED[s];
    for (int s = 16; s < MAX_SLOTS + 16; s++)
      sign_bit[s] = sign_bit[s - 16] ^ sign_bit[s - 14] ^ sign_bit[s - 13] ^ sign_bit[s - 11];
  endtask

  task automatic add_mode(input int at, input int value);
    mode_time[mode_count] = at;
    mode_value[mode_count] = value;
    mode_count++;
  endtask

  task automatic add_reset(input int at, input logic level);
    reset_time[reset_count] = at;
    reset_level[reset_count] = level;
    reset_count++;
  endtask

  // Build the plan. Every input sits at a code centre and every window's
  // y = (1/N) sum of p x sits at the centre of its code.
  int random_state = 20261;

  task automatic build_plan();
    int arming, first, size, target, spread, room, last_valid;
    int offset [4];
    define_segments();
    make_sign_bits();
    arming = 1;
    last_valid = 0;
    for (int s = 0; s < MAX_SLOTS; s++) slot_x[s] = 0.0;
    add_mode(0, segment_mode(0, 0));
    add_reset(0, 1'b0);

    for (int g = 0; g < SEGMENTS; g++) begin
      if (g > 0) add_mode(slot_edge(arming) - 60000, segment_mode(g, 0));
      add_reset(slot_edge(arming) - 40000, 1'b1);
      first = arming + 1;

      for (int w = 0; w < segment_length(g); w++) begin
        size = window_size(segment_mode(g, w));

        // code, with the range ends in turn
        case (window_count % 9)
          3: target = 0;
          7: target = 255;
          default: target = int'($unsigned($random(random_state)) % 256);
        endcase
        room = target < 128 ? target : 255 - target;
        spread = room < 40 ? room : 40;
        for (int r = 0; r < 4; r++) offset[r] = 0;
        if (size > 1 && spread > 0)
          for (int r = 0; r < size; r += 2) begin
            offset[r] = int'($unsigned($random(random_state)) % (spread + 1));
            offset[r + 1] = -offset[r];
          end
        for (int r = 0; r < size; r++) begin
          real value;
          value = (target + offset[r] - 127.5) * LSB;
          slot_x[first + r] = sign_bit[first + r - arming - 1] ? value : -value;
        end

        // next window's mode, read at cycle 10 of this window's last slot
        if (w + 1 < segment_length(g))
          add_mode(slot_edge(first) + 5000, segment_mode(g, w + 1));

        if (w + 1 < segment_length(g) || cut_slot[g] < 0) begin
          window_valid[window_count] = slot_edge(first + size - 1) + 10 * T_BIT;
          window_code[window_count] = target;
          window_signs[window_count] = 0;
          for (int r = 0; r < size; r++)
            window_signs[window_count] |= int'(sign_bit[first + r - arming - 1]) << r;
          last_valid = window_valid[window_count];
          window_count++;
          first += size;
        end else begin
          add_reset(slot_edge(first + cut_slot[g]) + cut_cycle[g] * T_BIT + 1300, 1'b0);
          arming = first + cut_slot[g] + 2;
        end
      end
    end
    end_time = last_valid + 2 * T_SLOT;
    if (arming >= MAX_SLOTS || end_time > slot_edge(MAX_SLOTS - 1))
      $fatal(1, "logic_tb: the plan needs more than %0d slots", MAX_SLOTS);
    $display("logic_tb: %0d windows planned over %0d segments, end at %0d ps",
             window_count, SEGMENTS, end_time);
  endtask

  // Drive the plan
  initial begin
    build_plan();
    fork
      for (int e = 0; e < reset_count; e++) begin
        if (reset_time[e] > $time) #(reset_time[e] - $time);
        rst_n = reset_level[e];
      end
      for (int e = 0; e < mode_count; e++) begin
        if (mode_time[e] > $time) #(mode_time[e] - $time);
        mode = 2'(mode_value[e]);
      end
      for (int s = 1; s < MAX_SLOTS && slot_edge(s - 1) < end_time; s++) begin
        if (slot_edge(s - 1) + 30000 > $time) #(slot_edge(s - 1) + 30000 - $time);
        inp = VCM + slot_x[s] / 2;
        inn = VCM - slot_x[s] / 2;
      end
    join
  end

  // Checks at every falling clk_bit edge, half a cycle after the outputs move
  int failures = 0;
  int checks = 0;
  int next_window = 0;
  int expected_code = 0;
  int expected_signs = 0;

  task automatic check(input string what, input logic [7:0] seen, input logic [7:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL %0t %s is %b, expected %b", $time, what, seen, expected);
    end
  endtask

  always @(negedge clk_bit) begin
    logic expected_valid;
    expected_valid = 1'b0;
    while (next_window < window_count && window_valid[next_window] < $time) begin
      if (window_valid[next_window] == $time - T_BIT / 2) begin
        expected_valid = 1'b1;
        expected_code = window_code[next_window];
        expected_signs = window_signs[next_window];
      end else begin
        failures++;
        $display("FAIL %0t window %0d was never checked", $time, next_window);
      end
      next_window++;
    end

    if (rst_n === 1'b0) begin
      expected_code = 0;
      expected_signs = 0;
      check("sample in reset", {4'd0, macro.sample}, 8'd0);
    end
    check("valid", {7'd0, valid}, {7'd0, expected_valid});
    check("code", code, 8'(expected_code));
    check("signs", {4'd0, signs}, 8'(expected_signs));
  end

  // Finish with the count
  initial begin
    #1;
    wait (end_time > 0);
    #(end_time - $time);
    if (next_window != window_count) begin
      failures += window_count - next_window;
      $display("FAIL %0d planned windows were not reached", window_count - next_window);
    end
    $display("windows = %0d", window_count);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
