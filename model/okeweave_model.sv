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
  input  logic [6:0] UP,
  input  logic [6:0] DN,
  input  logic       TRIM_STEP,
  input  logic       CMP_REQ,
  output logic       DECISION,
  input  logic       T4,
  input  logic       T3,
  input  logic       T2,
  input  logic       T1,
  input  logic       T0,
  input  real        VDDA,
  input  real        VSS
);

  // The request reaches the comparator after the macro's settle delay, and the
  // decision is back well before the next bit edge.
  localparam int REQUEST_DELAY = 2000;
  localparam int DECISION_DELAY = 1000;

  // Cross-slot pairs are subsets whose sampling instants differ by more than this
  localparam real SLOT_GAP = 1e-9;

  localparam int NODES = 21;
  localparam int COUNT = 55;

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
    "track_tau0", "track_tau1", "track_tau2",
    "pedestal0", "pedestal1", "pedestal2",
    "offset", "memory", "noise_rms", "settle_residue"};

  real value [0:COUNT-1];
  int  seen [0:COUNT-1];

  real c_p [0:NODES-1], c_n [0:NODES-1];
  int  subset_of [0:NODES-1], group_of [0:NODES-1];
  real group_p [0:6], group_n [0:6], dummy_p, dummy_n, array_p, array_n;
  real c_tcp, c_tcn, c_cross;
  real track_tau0, track_tau1, track_tau2;
  real pedestal0, pedestal1, pedestal2;
  real offset, memory, noise_rms, settle_residue;
  int  seed;

  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" ||
                             text[first] == "\n" || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" ||
                             text[last] == "\n" || text[last] == "\r"))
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
    track_tau0 = value[45];
    track_tau1 = value[46];
    track_tau2 = value[47];
    pedestal0 = value[48];
    pedestal1 = value[49];
    pedestal2 = value[50];
    offset = value[51];
    memory = value[52];
    noise_rms = value[53];
    settle_residue = value[54];

    for (int p = 0; p <= 45; p++)
      if (value[p] < 0.0) $fatal(1, "model: %s = %g must not be negative", NAMES[p], value[p]);
    if (noise_rms < 0.0) $fatal(1, "model: noise_rms = %g must not be negative", noise_rms);
    if (settle_residue < 0.0 || settle_residue >= 1.0)
      $fatal(1, "model: settle_residue = %g is outside 0 to 1", settle_residue);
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

  function real tau(input real v);
    return track_tau0 + track_tau1 * (v - 0.6) + track_tau2 * (v - 0.6) ** 2;
  endfunction

  function real pedestal(input real v);
    return pedestal0 + pedestal1 * (v - 0.6) + pedestal2 * (v - 0.6) ** 2;
  endfunction

  // share of a bottom plate's distance to v left after a step of this length
  function real decay(input real v, input real step);
    real constant;
    constant = tau(v);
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

    left_p = decay(inp_held, step);
    left_n = decay(inn_held, step);
    for (int k = 0; k < 4; k++)
      if (sample_held[k] === 1'b1) begin
        target = sign_held[k] ? inp_held : inn_held;
        bottom_p[k] = target + (bottom_p[k] - target) * (sign_held[k] ? left_p : left_n);
        target = sign_held[k] ? inn_held : inp_held;
        bottom_n[k] = target + (bottom_n[k] - target) * (sign_held[k] ? left_n : left_p);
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

  // Settling: the last DAC step is short of its final value by settle_residue
  logic [6:0] up_held = 7'd0, dn_held = 7'd0;

  always @(UP, DN) begin
    if (JOIN === 1'b1) begin
      advance($realtime * 1e-12);
      step_since_compare += difference(UP, DN) - difference(up_held, dn_held);
    end
    up_held = UP;
    dn_held = DN;
  end

  // comparator: offset, memory of the last decision, seeded noise
  logic last_decision = 1'b0;
  initial DECISION = 1'b0;

  always @(posedge CMP_REQ) begin
    real seen, trip, noise;
    logic result;
    #(REQUEST_DELAY);
    advance($realtime * 1e-12);
    if (JOIN === 1'b1 && TC_RESET !== 1'b1)
      seen = difference(UP, DN) - settle_residue * step_since_compare;
    else
      seen = 0.0;
    step_since_compare = 0.0;
    trip = offset + (last_decision ? memory : -memory);
    noise = noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    result = seen + noise > trip;
    last_decision = result;
    DECISION <= #(DECISION_DELAY) result;
  end

endmodule
