// Okeweave analog core, real-number model

`timescale 1ps/1ps

module okeweave_model (
  input  real        INP,
  input  real        INN,
  input  real        VREFP,
  input  real        VCM,
  input  real        VREFN,
  input  logic [3:0] TOP,
  input  logic [3:0] SAMPLE,
  input  logic [3:0] SIGN,
  input  logic       JOIN,
  input  logic       TC_RESET,
  input  logic       TRIM_STEP,
  input  logic       CMP_REQ,
  input  logic [7:0] ARM,
  input  logic       RELEASE,
  output logic [7:0] DEC,
  input  logic       T4,
  input  logic       T3,
  input  logic       T2,
  input  logic       T1,
  input  logic       T0,
  input  real        VDDA,
  input  real        VSS
);

  // Cross-slot pairs are subsets whose sampling instants differ by more than this
  localparam real SLOT_GAP = 1e-9;

  localparam int NODES = 21;
  localparam int LEVELS = 9;
  localparam int COUNT = 82;
  localparam int TRACK_FIRST = 45;

  // parameter names: 21 bottom-plate nodes a side, then the rest
  string NAMES [0:COUNT-1] = '{
    "c_bpa16", "c_bpa8", "c_bpa4", "c_bpa2", "c_bpa1",
    "c_bpb16", "c_bpb8", "c_bpb4", "c_bpb2", "c_bpb1",
    "c_bpc16", "c_bpc8", "c_bpc4", "c_bpc2", "c_bpc1",
    "c_bpd16", "c_bpd8", "c_bpd4", "c_bpd2", "c_bpd1", "c_bpdx",
    "c_bna16", "c_bna8", "c_bna4", "c_bna2", "c_bna1",
    "c_bnb16", "c_bnb8", "c_bnb4", "c_bnb2", "c_bnb1",
    "c_bnc16", "c_bnc8", "c_bnc4", "c_bnc2", "c_bnc1",
    "c_bnd16", "c_bnd8", "c_bnd4", "c_bnd2", "c_bnd1", "c_bndx",
    "c_tcp", "c_tcn", "c_cross",
    "track_level0", "track_level1", "track_level2", "track_level3", "track_level4",
    "track_level5", "track_level6", "track_level7", "track_level8",
    "track_tau_p0", "track_tau_p1", "track_tau_p2", "track_tau_p3", "track_tau_p4",
    "track_tau_p5", "track_tau_p6", "track_tau_p7", "track_tau_p8",
    "track_tau_n0", "track_tau_n1", "track_tau_n2", "track_tau_n3", "track_tau_n4",
    "track_tau_n5", "track_tau_n6", "track_tau_n7", "track_tau_n8",
    "pedestal0", "pedestal1", "pedestal2",
    "offset", "memory", "noise_rms", "settle_residue",
    "request_delay", "decision_time", "decision_slope"};

  real value [0:COUNT-1];
  int  seen [0:COUNT-1];

  real c_p [0:NODES-1], c_n [0:NODES-1];
  int  subset_of [0:NODES-1], group_of [0:NODES-1];
  real group_p [0:6], group_n [0:6], dummy_p, dummy_n, array_p, array_n;
  real c_tcp, c_tcn, c_cross;
  real track_level [0:LEVELS-1], track_tau_p [0:LEVELS-1], track_tau_n [0:LEVELS-1];
  real pedestal0, pedestal1, pedestal2;
  real offset, memory, noise_rms, settle_residue;
  real request_delay, decision_time, decision_slope;
  int  seed;

  // Icarus reads "\r" in a string literal as a plain r, so the carriage
  // return is compared by its code.
  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" ||
                             text[first] == "\n" || text[first] == 8'd13))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" ||
                             text[last] == "\n" || text[last] == 8'd13))
      last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // read the parameter file
  task automatic read_params(input string path);
    int file, number, equals, index, count;
    string line, text, name, rest;
    real number_value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    for (int p = 0; p < COUNT; p++) seen[p] = 0;
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      text = line;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) text = "";
          else text = line.substr(0, i - 1);
          break;
        end
      text = trimmed(text);
      if (text.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "model: %s:%0d: expected 'name = value', got '%s'", path, number, text);
      name = trimmed(text.substr(0, equals - 1));
      rest = trimmed(text.substr(equals + 1, text.len() - 1));
      for (int i = 0; i < name.len(); i++)
        if (name[i] == " " || name[i] == "\t")
          $fatal(1, "model: %s:%0d: malformed parameter name '%s'", path, number, name);

      index = -1;
      for (int p = 0; p < COUNT; p++)
        if (NAMES[p] == name) index = p;
      if (index < 0) $fatal(1, "model: %s:%0d: unknown parameter '%s'", path, number, name);
      if (seen[index] != 0)
        $fatal(1, "model: %s:%0d: parameter '%s' given twice (first on line %0d)",
               path, number, name, seen[index]);

      // a value must be one number and nothing else
      count = $sscanf(rest, "%g%s", number_value, text);
      if (count != 1 || number_value != number_value)
        $fatal(1, "model: %s:%0d: malformed value '%s' for %s", path, number, rest, name);
      value[index] = number_value;
      seen[index] = number;
    end
    $fclose(file);

    for (int p = 0; p < COUNT; p++)
      if (seen[p] == 0) $fatal(1, "model: %s: parameter '%s' is missing", path, NAMES[p]);
  endtask

  // check ranges and name the values
  task automatic take_params();
    for (int i = 0; i < NODES; i++) begin
      c_p[i] = value[i];
      c_n[i] = value[NODES + i];
    end

    // node i of a subset: 16, 8, 4, 2 and 1 units, then subset D's dummy
    for (int i = 0; i < NODES; i++) begin
      subset_of[i] = i == 20 ? 3 : i / 5;
      case (i % 5)
        0: group_of[i] = 6;
        1: group_of[i] = 5;
        2: group_of[i] = 4;
        3: group_of[i] = 3;
        default: group_of[i] = i < 10 ? 2 : (i < 15 ? 1 : 0);
      endcase
    end
    group_of[20] = -1;

    // capacitance of each DAC group, the dummy and the whole side
    for (int g = 0; g < 7; g++) begin
      group_p[g] = 0.0;
      group_n[g] = 0.0;
    end
    array_p = 0.0;
    array_n = 0.0;
    for (int i = 0; i < NODES; i++) begin
      if (group_of[i] >= 0) begin
        group_p[group_of[i]] += c_p[i];
        group_n[group_of[i]] += c_n[i];
      end
      array_p += c_p[i];
      array_n += c_n[i];
    end
    dummy_p = c_p[20];
    dummy_n = c_n[20];
    c_tcp = value[42];
    c_tcn = value[43];
    c_cross = value[44];
    for (int j = 0; j < LEVELS; j++) begin
      track_level[j] = value[TRACK_FIRST + j];
      track_tau_p[j] = value[TRACK_FIRST + LEVELS + j];
      track_tau_n[j] = value[TRACK_FIRST + 2 * LEVELS + j];
    end
    pedestal0 = value[72];
    pedestal1 = value[73];
    pedestal2 = value[74];
    offset = value[75];
    memory = value[76];
    noise_rms = value[77];
    settle_residue = value[78];
    request_delay = value[79];
    decision_time = value[80];
    decision_slope = value[81];

    for (int p = 0; p < TRACK_FIRST + 3 * LEVELS; p++)
      if (value[p] < 0.0) $fatal(1, "model: %s = %g must not be negative", NAMES[p], value[p]);
    for (int j = 1; j < LEVELS; j++)
      if (track_level[j] <= track_level[j - 1])
        $fatal(1, "model: track_level%0d = %g does not rise above track_level%0d", j, track_level[j], j - 1);
    if (noise_rms < 0.0) $fatal(1, "model: noise_rms = %g must not be negative", noise_rms);
    // a negative residue is an overshoot
    if (settle_residue <= -1.0 || settle_residue >= 1.0)
      $fatal(1, "model: settle_residue = %g is outside -1 to 1", settle_residue);
    if (request_delay <= 0.0 || request_delay > 5e-9)
      $fatal(1, "model: request_delay = %g is outside 0 to 5 ns", request_delay);
    if (decision_time <= 0.0 || decision_time > 5e-9)
      $fatal(1, "model: decision_time = %g is outside 0 to 5 ns", decision_time);
    if (decision_slope < 0.0 || decision_slope > 2e-9)
      $fatal(1, "model: decision_slope = %g is outside 0 to 2 ns", decision_slope);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    if (!$value$plusargs("model_seed=%d", seed)) $fatal(1, "model: no +model_seed=N");
    read_params(path);
    take_params();
    for (int p = 0; p < COUNT; p++) $display("model: %s = %g", NAMES[p], value[p]);
    $display("model: seed = %0d", seed);
  end

  // Tracking: each subset's bottom plates, one state a side, follow their bus
  // through tau(v). The ports are taken as held between their changes.
  real bottom_p [0:3], bottom_n [0:3];
  real inp_held, inn_held;
  logic [3:0] top_held = 4'hF, sample_held = 4'h0, sign_held = 4'h0;
  real last_time = 0.0;

  // tracking constant of one side, linear between the bench's levels and
  // held beyond the end levels
  function real tau(input real v, input bit negative);
    real share;
    if (v <= track_level[0]) return negative ? track_tau_n[0] : track_tau_p[0];
    if (v >= track_level[LEVELS - 1]) return negative ? track_tau_n[LEVELS - 1] : track_tau_p[LEVELS - 1];
    for (int j = 1; j < LEVELS; j++)
      if (v <= track_level[j]) begin
        share = (v - track_level[j - 1]) / (track_level[j] - track_level[j - 1]);
        if (negative) return track_tau_n[j - 1] + (track_tau_n[j] - track_tau_n[j - 1]) * share;
        return track_tau_p[j - 1] + (track_tau_p[j] - track_tau_p[j - 1]) * share;
      end
    return negative ? track_tau_n[LEVELS - 1] : track_tau_p[LEVELS - 1];
  endfunction

  function real pedestal(input real v);
    return pedestal0 + (v - 0.6) * (pedestal1 + (v - 0.6) * pedestal2);
  endfunction

  // share of a bottom plate's distance to v left after a step of this length
  function real decay(input real v, input real step, input bit negative);
    real constant;
    constant = tau(v, negative);
    if (constant < 0.0) $fatal(1, "model: tracking constant %g s at %g V is negative", constant, v);
    if (constant == 0.0) return 0.0;
    return $exp(-step / constant);
  endfunction

  task advance(input real now);
    real step, left_p, left_n, target;
    step = now - last_time;
    if (step <= 0.0) return;
    last_time = now;
    if (sample_held == 4'b0000) return;

    for (int k = 0; k < 4; k++)
      if (sample_held[k] === 1'b1) begin
        target = sign_held[k] ? inp_held : inn_held;
        left_p = decay(target, step, 1'b0);
        bottom_p[k] = target + (bottom_p[k] - target) * left_p;
        target = sign_held[k] ? inn_held : inp_held;
        left_n = decay(target, step, 1'b1);
        bottom_n[k] = target + (bottom_n[k] - target) * left_n;
      end
  endtask

  // Charge held on each subset's top plates, and the other subsets' bottom
  // plates as they stood at its sampling instant
  real charge_p [0:3], charge_n [0:3];
  real seen_p [0:3][0:3], seen_n [0:3][0:3];
  real open_time [0:3];
  real window_start = -1.0;

  task hold_charge(input int k, input real now);
    real stored_p, stored_n;
    stored_p = VCM;
    stored_n = VCM;
    if (sample_held[k] === 1'b1) begin
      stored_p = bottom_p[k] + pedestal(sign_held[k] ? INP : INN);
      stored_n = bottom_n[k] + pedestal(sign_held[k] ? INN : INP);
    end
    charge_p[k] = 0.0;
    charge_n[k] = 0.0;
    for (int i = 0; i < NODES; i++)
      if (subset_of[i] == k) begin
        charge_p[k] += c_p[i] * (VCM - stored_p);
        charge_n[k] += c_n[i] * (VCM - stored_n);
      end
    for (int j = 0; j < 4; j++) begin
      seen_p[k][j] = sample_held[j] === 1'b1 ? bottom_p[j] : VCM;
      seen_n[k][j] = sample_held[j] === 1'b1 ? bottom_n[j] : VCM;
    end
    open_time[k] = now;
  endtask

  // input steps
  always @(INP, INN) begin
    advance($realtime * 1e-12);
    inp_held = INP;
    inn_held = INN;
  end

  // sampling events
  always @(TOP, SAMPLE, SIGN) begin
    real now;
    now = $realtime * 1e-12;
    advance(now);
    for (int k = 0; k < 4; k++) begin
      if (top_held[k] === 1'b1 && TOP[k] === 1'b0) hold_charge(k, now);
      if (sample_held[k] !== 1'b1 && SAMPLE[k] === 1'b1) begin
        bottom_p[k] = VCM;
        bottom_n[k] = VCM;
      end
    end
    top_held = TOP;
    sample_held = SAMPLE;
    sign_held = SIGN;
  end

  // Join: total charge on each comparator node. Every coupling from a later
  // subset's bottom plate keeps the charge it took at the earlier instant,
  // and its far end rests at VCM while the window converts.
  real joined_p = 0.0, joined_n = 0.0, cross_total = 0.0;
  real step_since_compare = 0.0;

  always @(posedge JOIN) begin
    joined_p = c_tcp * VCM;
    joined_n = c_tcn * VCM;
    cross_total = 0.0;
    for (int k = 0; k < 4; k++) begin
      joined_p += charge_p[k];
      joined_n += charge_n[k];
      for (int j = 0; j < 4; j++)
        if (open_time[k] > window_start && open_time[j] > open_time[k] + SLOT_GAP) begin
          joined_p += c_cross * (VCM - seen_p[k][j]);
          joined_n += c_cross * (VCM - seen_n[k][j]);
          cross_total += c_cross;
        end
    end
    step_since_compare = 0.0;
  end

  always @(negedge JOIN) window_start = $realtime * 1e-12;

  // v(TCN) - v(TCP) by charge conservation on the joined nodes; the N side
  // moves the other way
  function real difference(input logic [6:0] up, input logic [6:0] dn);
    real driven_p, driven_n, level_p, level_n;
    int k, g;
    driven_p = cross_total * VCM;
    driven_n = cross_total * VCM;

    // every subset held: the DAC groups and the dummy
    if (sample_held == 4'b0000) begin
      driven_p += dummy_p * VCM;
      driven_n += dummy_n * VCM;
      for (int group = 0; group < 7; group++) begin
        level_p = VCM;
        level_n = VCM;
        if (up[group] === 1'b1) begin
          level_p = VREFP;
          level_n = VREFN;
        end else if (dn[group] === 1'b1) begin
          level_p = VREFN;
          level_n = VREFP;
        end
        driven_p += group_p[group] * level_p;
        driven_n += group_n[group] * level_n;
      end
    end

    // a subset still on its bus: node by node
    else
      for (int i = 0; i < NODES; i++) begin
        k = subset_of[i];
        g = group_of[i];
        level_p = VCM;
        level_n = VCM;
        if (sample_held[k] === 1'b1) begin
          level_p = bottom_p[k];
          level_n = bottom_n[k];
        end else if (g >= 0 && up[g] === 1'b1) begin
          level_p = VREFP;
          level_n = VREFN;
        end else if (g >= 0 && dn[g] === 1'b1) begin
          level_p = VREFN;
          level_n = VREFP;
        end
        driven_p += c_p[i] * level_p;
        driven_n += c_n[i] * level_n;
      end

    return (joined_n + driven_n) / (array_n + c_tcn + cross_total)
           - (joined_p + driven_p) / (array_p + c_tcp + cross_total);
  endfunction

  // Decision latches: latch i steps group i - 1 and latch 0 drives no group
  logic [7:0] latch_up = 8'd0, latch_dn = 8'd0;
  wire  [6:0] group_up = latch_up[7:1], group_dn = latch_dn[7:1];

  assign DEC = latch_up;

  // Settling: the last DAC step is short of its final value by settle_residue
  logic [6:0] up_held = 7'd0, dn_held = 7'd0;

  always @(group_up, group_dn) begin
    if (JOIN === 1'b1) begin
      advance($realtime * 1e-12);
      step_since_compare += difference(group_up, group_dn) - difference(up_held, dn_held);
    end
    up_held = group_up;
    dn_held = group_dn;
  end

  // time from the comparator clock to a rail for an input of this size
  // (undecided below a femtovolt)
  function real regeneration(input real input_difference);
    real size, wait_time;
    size = input_difference < 0.0 ? -input_difference : input_difference;
    if (size < 1e-15) return 1.0;
    if (size > 0.1) size = 0.1;
    wait_time = decision_time + decision_slope * $ln(1e-3 / size);
    return wait_time < 0.0 ? 0.0 : wait_time;
  endfunction

  // comparator clock behind the request chain, and its rails
  logic clock = 1'b0, rail_up = 1'b0, rail_dn = 1'b0;
  logic last_decision = 1'b0;
  int   firing = 0;

  always @(CMP_REQ) begin
    logic level;
    level = CMP_REQ;
    #(request_delay * 1e12);
    if (CMP_REQ === level) clock = level;
  end

  // compare: offset, memory of the last decision, seeded noise
  always @(posedge clock) begin
    real seen, trip, noise, wait_time;
    logic result;
    int this_firing;
    advance($realtime * 1e-12);
    if (JOIN === 1'b1 && TC_RESET !== 1'b1)
      seen = difference(group_up, group_dn) - settle_residue * step_since_compare;
    else
      seen = 0.0;
    step_since_compare = 0.0;
    trip = offset + (last_decision ? memory : -memory);
    noise = noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    result = seen + noise > trip;
    wait_time = regeneration(seen + noise - trip);
    firing++;
    this_firing = firing;
    #(wait_time * 1e12);
    if (clock === 1'b1 && firing == this_firing) begin
      last_decision = result;
      rail_up = result;
      rail_dn = !result;
    end
  end

  always @(negedge clock) begin
    rail_up = 1'b0;
    rail_dn = 1'b0;
  end

  // Each latch takes the first rail while its pointer and the clock are high,
  // defaults to dn when the next pointer rises, and clears on release.
  always @(ARM, clock, rail_up, rail_dn, RELEASE) begin
    if (RELEASE === 1'b1) begin
      latch_up = 8'd0;
      latch_dn = 8'd0;
    end else if (clock === 1'b1)
      for (int i = 0; i < 8; i++)
        if (ARM[i] === 1'b1 && !latch_up[i] && !latch_dn[i]) begin
          if (rail_up) latch_up[i] = 1'b1;
          else if (rail_dn) latch_dn[i] = 1'b1;
        end
  end

  for (genvar i = 1; i < 8; i++) begin : undecided
    always @(posedge ARM[i - 1])
      if (RELEASE !== 1'b1 && !latch_up[i] && !latch_dn[i]) latch_dn[i] = 1'b1;
  end

endmodule
