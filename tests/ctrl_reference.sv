// Okeweave SAR controller, reference structure

`timescale 1ps/1ps

module okeweave_ctrl_reference (
  input  logic       clk_bit,
  input  logic       clk_sample,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic       decision,
  output logic [7:0] code,
  output logic       valid,
  output logic [3:0] signs,
  output logic [3:0] top,
  output logic [3:0] sample,
  output logic [3:0] sign,
  output logic       join_en,
  output logic       tc_reset,
  output logic [6:0] up,
  output logic [6:0] dn,
  output logic       trim_step,
  output logic       cmp_req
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
  logic [7:0]  sar;
  logic [3:0]  window_signs;

  // dual-edge outputs are the XOR of a rising-edge and a falling-edge flop
  logic [3:0] top_p, top_n;
  logic       tc_reset_p, tc_reset_n;
  logic       trim_p, trim_n;
  logic       req_p, req_n;
  logic [6:0] active_p, active_n;
  logic [6:0] active;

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

  // rising-edge logic
  always_ff @(posedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample_q     <= 1'b1;
      armed        <= 1'b0;
      arming       <= 1'b0;
      setup        <= 1'b0;
      converting   <= 1'b0;
      cycle        <= 4'd15;
      nlog         <= 2'd0;
      pos          <= 2'd0;
      lfsr         <= LFSR_SEED;
      sar          <= 8'd0;
      window_signs <= 4'd0;
      code         <= 8'd0;
      valid        <= 1'b0;
      signs        <= 4'd0;
      sign         <= 4'd0;
      top_p        <= 4'hF;
      tc_reset_p   <= 1'b1;
      trim_p       <= 1'b0;
      req_p        <= 1'b0;
      active_p     <= 7'd0;
    end else begin
      sample_q <= clk_sample;
      valid    <= 1'b0;

      // arm on the first slot edge after reset
      if (!armed) begin
        if (start) begin
          armed  <= 1'b1;
          arming <= 1'b1;
          cycle  <= 4'd0;
        end
      end else begin
        cycle <= cycle_next;

        // cycle 0: sampling instant
        if (start) begin
          arming     <= 1'b0;
          pos        <= pos_next;
          converting <= converting_next;
          top_p      <= top_n ^ ((top_p ^ top_n) & ~starting_mask);
          if (converting_next)
            tc_reset_p <= tc_reset_n;
        end

        // cycle 1: trim step and first request
        if (converting && cycle_next == 4'd1) begin
          trim_p <= ~trim_n;
          req_p  <= ~req_n;
        end

        // cycles 2 to 9: capture a decision, launch the next group
        if (converting && cycle_next >= 4'd2 && cycle_next <= 4'd9) begin
          sar[4'd9 - cycle_next] <= decision;
          if (cycle_next <= 4'd8) begin
            active_p[4'd8 - cycle_next] <= ~active_n[4'd8 - cycle_next];
            req_p <= ~req_n;
          end
        end

        // cycle 10: code out, next window's mode, LFSR step
        if (cycle_next == 4'd10) begin
          if (converting) begin
            code  <= sar;
            signs <= window_signs;
            valid <= 1'b1;
          end
          setup <= converting | arming;
          if (converting | arming)
            nlog <= window_log(mode);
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

  // falling-edge logic
  always_ff @(negedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample     <= 4'd0;
      join_en    <= 1'b0;
      top_n      <= 4'd0;
      tc_reset_n <= 1'b0;
      trim_n     <= 1'b0;
      req_n      <= 1'b0;
      active_n   <= 7'd0;
    end else if (armed) begin

      // cycle 0: hold the sample, join in a converting slot
      if (cycle == 4'd0 && !arming) begin
        sample <= sample & ~sampling_mask(nlog, pos);
        if (converting)
          join_en <= 1'b1;
      end

      // cycles 1 to 8: end the request
      if (converting && cycle >= 4'd1 && cycle <= 4'd8)
        req_n <= req_p;

      // cycle 10: release the array
      if (cycle == 4'd10) begin
        active_n   <= active_p;
        trim_n     <= trim_p;
        join_en    <= 1'b0;
        tc_reset_n <= ~tc_reset_p;
      end

      // cycle 11: track for the next window
      if (setup && cycle == 4'd11) begin
        top_n  <= ~top_p;
        sample <= 4'hF;
      end
    end

  assign top       = top_p ^ top_n;
  assign tc_reset  = tc_reset_p ^ tc_reset_n;
  assign trim_step = trim_p ^ trim_n;
  assign cmp_req   = req_p ^ req_n;
  assign active    = active_p ^ active_n;

  // one captured bit drives both the step and the code
  always_comb
    for (int g = 0; g < 7; g++) begin
      up[g] = active[g] & sar[g + 1];
      dn[g] = active[g] & ~sar[g + 1];
    end

endmodule
