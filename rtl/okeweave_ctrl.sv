// Okeweave SAR controller

`timescale 1ps/1ps

module okeweave_ctrl (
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
  logic [7:0]  sar, sar_n;
  logic [3:0]  window_signs;

  // Every output that changes on both edges is one gate on a rising-edge flop
  // and a falling-edge flop of its own. Each edge moves one input of the gate,
  // and the other input either lets the change through or holds the output,
  // so the output does not glitch. These flops clear to 0 in reset, because
  // a flop that sets is 0.4 ns slower at the slow corner. A live flop rests
  // at 1 but clears in reset and comes back at the first falling edge, while
  // its rising-edge partner still holds the output low.
  logic [3:0] top_cut_rise, top_cut_fall;
  logic       tc_reset_cut_rise, tc_reset_cut_fall;
  logic       trim_rise, trim_live;
  logic [6:0] up_rise, up_live, dn_rise, dn_live;

  // the request pulses every cycle, so it stays the XOR of two flops
  logic req_p, req_n;

  // falling-edge events, registered on the rising edge before
  logic       hold_at_fall, join_at_fall, req_at_fall, release_at_fall, track_at_fall;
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
      trim_rise         <= 1'b0;
      up_rise           <= 7'd0;
      req_p             <= 1'b0;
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

      // restore step flops that the falling edge has masked
      top_cut_rise      <= top_cut_rise & ~top_cut_fall;
      tc_reset_cut_rise <= tc_reset_cut_rise & ~tc_reset_cut_fall;
      trim_rise         <= trim_rise & trim_live;
      up_rise           <= up_rise & up_live;

      if (armed) begin

        // cycle 0: sampling instant
        if (start) begin
          top_cut_rise <= (top_cut_rise & ~top_cut_fall) | starting_mask;
          if (converting_next)
            tc_reset_cut_rise <= 1'b1;
        end

        // cycle 1: trim step and first request
        if (converting && cycle_next == 4'd1) begin
          trim_rise <= 1'b1;
          req_p     <= ~req_n;
        end

        // cycles 2 to 8: launch the next group with the next request
        if (converting && cycle_next >= 4'd2 && cycle_next <= 4'd8) begin
          up_rise[4'd8 - cycle_next] <= 1'b1;
          req_p <= ~req_n;
        end

        // cycle 10: code out, next window's mode, LFSR step
        if (cycle_next == 4'd10) begin
          // Read the code from the SAR bits' direct outputs, so that their
          // inverted outputs drive only up's AND and their own multiplexer.
          if (converting) begin
            code  <= ~sar_n;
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

  // Cycles 2 to 9 capture one decision each into the SAR bit that the cycle
  // selects. That flop alone holds the decision, and up, dn and the code
  // bit all come from it.
  logic [7:0] capture, sar_hold;
  logic [6:0] dn_rise_next;

  always_comb
    for (int b = 0; b < 8; b++)
      capture[b] = armed && converting && cycle_next == 4'(9 - b);

  // A SAR bit clears while neither step of its group is on, so it can only
  // rise at its capture. up then never glitches at that edge, and dn waits
  // for the bit through a step flop that switches later than the bit's
  // falling output.
  assign sar_hold     = sar & {up_rise | dn_rise, up_rise[0] | dn_rise[0]};
  assign dn_rise_next = (dn_rise & dn_live) | capture[7:1];

  // falling-edge events of the next half cycle
  always_ff @(posedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hold_at_fall    <= 1'b0;
      join_at_fall    <= 1'b0;
      req_at_fall     <= 1'b0;
      release_at_fall <= 1'b0;
      track_at_fall   <= 1'b0;
      hold_mask       <= 4'd0;
    end else begin
      hold_at_fall    <= cycle_d == 4'd0 && !arming_d;
      join_at_fall    <= cycle_d == 4'd0 && !arming_d && converting_d;
      req_at_fall     <= converting_d && cycle_d >= 4'd1 && cycle_d <= 4'd8;
      release_at_fall <= cycle_d == 4'd10;
      track_at_fall   <= setup_d && cycle_d == 4'd11;
      hold_mask       <= starting_mask;
    end

  // falling-edge logic
  always_ff @(negedge clk_bit or negedge rst_sync_n)
    if (!rst_sync_n) begin
      sample            <= 4'd0;
      join_en           <= 1'b0;
      req_n             <= 1'b0;
      top_cut_fall      <= 4'd0;
      tc_reset_cut_fall <= 1'b0;
      trim_live         <= 1'b0;
      up_live           <= 7'd0;
      dn_live           <= 7'd0;
    end else begin

      // cycle 0: hold the sample, join in a converting slot
      if (hold_at_fall)
        sample <= sample & ~hold_mask;
      if (join_at_fall)
        join_en <= 1'b1;

      // cycles 1 to 8: end the request
      if (req_at_fall)
        req_n <= req_p;

      // mask step flops that the rising edge has cleared or restored
      top_cut_fall      <= top_cut_fall | top_cut_rise;
      tc_reset_cut_fall <= tc_reset_cut_fall | tc_reset_cut_rise;
      trim_live         <= trim_live | ~trim_rise;
      up_live           <= up_live | ~up_rise;
      dn_live           <= dn_live | ~dn_rise;

      // cycle 10: release the array
      if (release_at_fall) begin
        join_en           <= 1'b0;
        tc_reset_cut_fall <= 1'b0;
        trim_live         <= 1'b0;
        up_live           <= 7'd0;
        dn_live           <= 7'd0;
      end

      // cycle 11: track for the next window
      if (track_at_fall) begin
        top_cut_fall <= 4'd0;
        sample       <= 4'hF;
      end
    end

`ifdef OKEWEAVE_CELLS
  // Kit cells for the decision capture and the step outputs
  // Synthesis would map a three-input AND as two gates and an enable flop
  // with 0.7 ns of setup. The SAR bit is an inverting multiplexer into a
  // flop with both outputs, so the decision meets one fast gate, and up and
  // dn each take the flop output of their own sense into a plain AND.
  for (genvar b = 0; b < 8; b++) begin : bit_capture
    logic next_n;
    sky130_fd_sc_hd__mux2i_1 select (.A0(sar_hold[b]), .A1(decision), .S(capture[b]), .Y(next_n));
    sky130_fd_sc_hd__dfxbp_1 held (.CLK(clk_bit), .D(next_n), .Q(sar_n[b]), .Q_N(sar[b]));
  end

  // The dn step flop is the same cell as the SAR bit and drives dn from its
  // inverted output, which switches after the bit's direct output. It needs
  // no reset, because dn_live holds dn low until the first falling edge.
  for (genvar g = 0; g < 7; g++) begin : step
    logic dn_idle;
    sky130_fd_sc_hd__dfxbp_1 dn_step (.CLK(clk_bit), .D(~dn_rise_next[g]), .Q(dn_idle), .Q_N(dn_rise[g]));
    sky130_fd_sc_hd__and3_2 up_gate (.A(sar[g + 1]), .B(up_rise[g]), .C(up_live[g]), .X(up[g]));
    sky130_fd_sc_hd__and3_2 dn_gate (.A(sar_n[g + 1]), .B(dn_rise[g]), .C(dn_live[g]), .X(dn[g]));
  end

  for (genvar k = 0; k < 4; k++) begin : subset
    sky130_fd_sc_hd__nor2_2 top_gate (.A(top_cut_rise[k]), .B(top_cut_fall[k]), .Y(top[k]));
  end

  sky130_fd_sc_hd__nor2_2 tc_reset_gate (.A(tc_reset_cut_rise), .B(tc_reset_cut_fall), .Y(tc_reset));
  sky130_fd_sc_hd__and2_2 trim_gate (.A(trim_rise), .B(trim_live), .X(trim_step));

  // Request delay
  // The request must not leave more than 0.1 ns ahead of the steps that the
  // same edge launches. The falling-edge flop of the request sits behind a
  // buffer, because the steps that a falling edge releases come through an
  // AND of three and the request's own end through an XOR.
  logic req_n_late;
  sky130_fd_sc_hd__buf_1 request_delay (.A(req_n), .X(req_n_late));
  sky130_fd_sc_hd__xor2_2 request_gate (.A(req_p), .B(req_n_late), .X(cmp_req));
`else
  always_ff @(posedge clk_bit) begin
    for (int b = 0; b < 8; b++)
      sar[b] <= capture[b] ? decision : sar_hold[b];
    dn_rise <= dn_rise_next;
  end

  assign sar_n     = ~sar;
  assign up        = up_rise & up_live & ~sar_n[7:1];
  assign dn        = dn_rise & dn_live & sar_n[7:1];
  assign top       = ~(top_cut_rise | top_cut_fall);
  assign tc_reset  = ~(tc_reset_cut_rise | tc_reset_cut_fall);
  assign trim_step = trim_rise & trim_live;
  assign cmp_req   = req_p ^ req_n;
`endif

endmodule
