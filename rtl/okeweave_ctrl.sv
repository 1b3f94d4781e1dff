// Okeweave SAR controller

`timescale 1ps/1ps

module okeweave_ctrl (
  input  logic       clk_bit,
  input  logic       clk_sample,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic [7:0] dec,
  output logic [7:0] code,
  output logic       valid,
  output logic [3:0] signs,
  output logic [3:0] top,
  output logic [3:0] sample,
  output logic [3:0] sign,
  output logic       join_en,
  output logic       tc_reset,
  output logic       trim_step,
  output logic       cmp_req,
  output logic [7:0] arm,
  // release is a SystemVerilog keyword, so the port is an escaped name
  output logic       \release 
);

  localparam logic [15:0] LFSR_SEED = 16'hACE1;

  // window size as log2 N, mode 3 reserved as N = 1
  function automatic logic [1:0] window_log(input logic [1:0] m);
    case (m)
      2'd1: window_log = 2'd1;
      2'd2: window_log = 2'd2;
      default: window_log = 2'd0;
    endcase
  endfunction

  // slot of the window in which subset k samples
  function automatic logic [1:0] subset_slot(input logic [1:0] nlog, input int k);
    case (nlog)
      2'd1: subset_slot = 2'(k >> 1);
      2'd2: subset_slot = 2'(k);
      default: subset_slot = 2'd0;
    endcase
  endfunction

  function automatic logic [3:0] sampling_mask(input logic [1:0] nlog, input logic [1:0] slot);
    for (int k = 0; k < 4; k++)
      sampling_mask[k] = (subset_slot(nlog, k) == slot);
  endfunction

  // reset synchroniser
  logic rst_meta, rst_sync_n;

  always_ff @(posedge clk_bit or negedge rst_n)
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end

  // slot state
  logic        sample_q;
  logic        armed, arming, setup, converting;
  logic [3:0]  cycle;
  logic [1:0]  nlog, pos;
  logic [15:0] lfsr;
  logic [3:0]  window_signs;

  // top and tc_reset change on both edges and are one gate on a rising-edge
  // flop and a falling-edge flop of their own. Only one gate input moves at
  // each edge, so the output cannot glitch.
  logic [3:0] top_cut_rise, top_cut_fall;
  logic       tc_reset_cut_rise, tc_reset_cut_fall;

  // request window, open from the falling edge before a request to the
  // falling edge after it
  logic       request_window;

  // array held for a conversion, the inverse of release
  logic       holding;

  // falling-edge events and states, registered on the rising edge before
  logic       hold_at_fall, release_at_fall, track_at_fall;
  logic       holding_at_fall, request_at_fall;
  logic [3:0] hold_mask;

  // slot start and next-state terms
  logic       start;
  logic [3:0] cycle_next;
  logic [1:0] pos_next;
  logic       converting_next;
  logic [3:0] starting_mask;
  logic       feedback;

  assign start           = clk_sample & ~sample_q;
  assign cycle_next      = start ? 4'd0 : (cycle == 4'd15 ? cycle : cycle + 4'd1);
  assign pos_next        = setup ? 2'd0 : pos + 2'd1;
  assign converting_next = (pos_next == 2'((3'd1 << nlog) - 3'd1));
  assign starting_mask   = sampling_mask(nlog, pos_next);
  assign feedback        = lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5];

  // state after this rising edge
  logic [3:0] cycle_d;
  logic [1:0] nlog_d, pos_d;
  logic       arming_d, setup_d, converting_d;

  always_comb begin
    cycle_d      = cycle;
    nlog_d       = nlog;
    pos_d        = pos;
    arming_d     = arming;
    setup_d      = setup;
    converting_d = converting;
    if (!armed) begin
      if (start) begin
        arming_d = 1'b1;
        cycle_d  = 4'd0;
      end
    end else begin
      cycle_d = cycle_next;
      if (start) begin
        arming_d     = 1'b0;
        pos_d        = pos_next;
        converting_d = converting_next;
      end
      if (cycle_next == 4'd10) begin
        setup_d = converting | arming;
        if (converting | arming)
          nlog_d = window_log(mode);
      end
    end
  end

  // bit loop steps of a converting slot
  logic first_request;

  assign first_request = armed && converting && cycle_next == 4'd1;

  // rising-edge logic
  always_ff @(posedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample_q          <= 1'b1;
      armed             <= 1'b0;
      arming            <= 1'b0;
      setup             <= 1'b0;
      converting        <= 1'b0;
      cycle             <= 4'd15;
      nlog              <= 2'd0;
      pos               <= 2'd0;
      lfsr              <= LFSR_SEED;
      window_signs      <= 4'd0;
      code              <= 8'd0;
      valid             <= 1'b0;
      signs             <= 4'd0;
      sign              <= 4'd0;
      top_cut_rise      <= 4'd0;
      tc_reset_cut_rise <= 1'b0;
      arm               <= 8'd0;
    end else begin
      sample_q   <= clk_sample;
      valid      <= 1'b0;
      armed      <= armed | start;
      arming     <= arming_d;
      setup      <= setup_d;
      converting <= converting_d;
      cycle      <= cycle_d;
      nlog       <= nlog_d;
      pos        <= pos_d;

      // clear cut flops once their falling-edge partner has followed
      top_cut_rise      <= top_cut_rise & ~top_cut_fall;
      tc_reset_cut_rise <= tc_reset_cut_rise & ~tc_reset_cut_fall;

      // move the pointer, arm[7] at cycle 1 and all low from cycle 9
      arm <= {first_request, arm[7:1]};

      if (armed) begin

        // cycle 0: sampling instant
        if (start) begin
          top_cut_rise <= (top_cut_rise & ~top_cut_fall) | starting_mask;
          if (converting_next)
            tc_reset_cut_rise <= 1'b1;
        end

        // cycle 10: code out, next window's mode, LFSR step
        if (cycle_next == 4'd10) begin
          if (converting) begin
            code  <= dec;
            signs <= window_signs;
            valid <= 1'b1;
          end
          if (!arming)
            lfsr <= {feedback, lfsr[15:1]};
        end

        // cycle 11: signs of the next window
        if (setup && cycle_next == 4'd11) begin
          for (int k = 0; k < 4; k++)
            sign[k] <= lfsr[subset_slot(nlog, k)];
          for (int r = 0; r < 4; r++)
            window_signs[r] <= (r < (1 << nlog)) ? lfsr[r] : 1'b0;
        end
      end
    end

  // falling-edge events of the next half cycle
  logic converting_at_fall;

  assign converting_at_fall = cycle_d == 4'd0 && !arming_d && converting_d;

  always_ff @(posedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hold_at_fall    <= 1'b0;
      release_at_fall <= 1'b0;
      track_at_fall   <= 1'b0;
      holding_at_fall <= 1'b0;
      request_at_fall <= 1'b0;
      hold_mask       <= 4'd0;
    end else begin
      hold_at_fall    <= cycle_d == 4'd0 && !arming_d;
      release_at_fall <= cycle_d == 4'd10;
      track_at_fall   <= setup_d && cycle_d == 4'd11;
      hold_mask       <= starting_mask;

      // held from the falling edge of cycle 0 to that of cycle 10
      holding_at_fall <= (holding_at_fall | converting_at_fall) && cycle_d != 4'd10;

      // The request window is set a half cycle ahead of each request, so a
      // clk_sample edge less than nine cycles into a converting slot still
      // lets one request out. The slot frame never places one there.
      request_at_fall <= (armed | start) && converting_d && cycle_d <= 4'd7;
    end

  // falling-edge logic
  always_ff @(negedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample            <= 4'd0;
      request_window    <= 1'b0;
      top_cut_fall      <= 4'd0;
      tc_reset_cut_fall <= 1'b0;
    end else begin
      request_window    <= request_at_fall;
      top_cut_fall      <= top_cut_fall | top_cut_rise;
      tc_reset_cut_fall <= tc_reset_cut_fall | tc_reset_cut_rise;

      // cycle 0: hold the sample
      if (hold_at_fall)
        sample <= sample & ~hold_mask;

      // cycle 10: clear the comparator nodes' cut
      if (release_at_fall)
        tc_reset_cut_fall <= 1'b0;

      // cycle 11: track for the next window
      if (track_at_fall) begin
        top_cut_fall <= 4'd0;
        sample       <= 4'hF;
      end
    end

  // Join, trim step and release
  // Each port has a flop of its own that drives nothing else, to meet the
  // fast corner's 0.4 ns. keep stops synthesis from merging the copies.
  (* keep *)
  always_ff @(negedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) join_en <= 1'b0;
    else             join_en <= holding_at_fall;

  (* keep *)
  always_ff @(negedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) trim_step <= 1'b0;
    else             trim_step <= holding_at_fall;

  // Keep release on a reset flop and an inverter, because the kit has no
  // falling-edge flop with a set and synthesis would invert the clock.
  (* keep *)
  always_ff @(negedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) holding <= 1'b0;
    else             holding <= holding_at_fall;

  assign \release = ~holding;

  // Request pulse
  // cmp_req is the clock gated by a window that only moves while the clock
  // is low, so it rises and falls with the clock edges and no flop lies in
  // its path. rst_n gates it too, to hold it low in reset before the first
  // clock edge has cleared the window. The window is closed whenever rst_n
  // rises.
  assign cmp_req = clk_bit & request_window & rst_n;

  // switch openings
  assign top      = ~(top_cut_rise | top_cut_fall);
  assign tc_reset = ~(tc_reset_cut_rise | tc_reset_cut_fall);

endmodule
