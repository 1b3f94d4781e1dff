// Okeweave model testbench

`timescale 1ps/1ps

module model_tb;

  localparam int T_SLOT = 100000;

  // reset release of the whole-converter decks (midpoint crossing)
  localparam int RESET_RELEASE = 10050;

  wire        clk_bit, clk_sample;
  logic       rst_n = 1'b0;
  logic [1:0] mode = 2'd0;
  logic [7:0] code;
  logic       valid;
  logic [3:0] signs;

  real inp = 0.6, inn = 0.6;

  int tctrl = 700;
  int grid = 250;
  int stop_time;
  string source;

  bench_clocks clocks (.*);

  okeweave_macro macro (.INP(inp), .INN(inn), .*);

  // options
  initial begin
    if (!$value$plusargs("source=%s", source)) $fatal(1, "model_tb: no +source=FILE");
    if (!$value$plusargs("stop_ps=%d", stop_time)) $fatal(1, "model_tb: no +stop_ps=N");
    void'($value$plusargs("tctrl_ps=%d", tctrl));
    void'($value$plusargs("grid_ps=%d", grid));
    if (tctrl < 0 || tctrl > 3000) $fatal(1, "model_tb: tctrl %0d ps is outside 0 to 3000 ps", tctrl);
    if (grid < 1) $fatal(1, "model_tb: grid %0d ps is below 1 ps", grid);
    $display("model_tb: source %s, stop %0d ps, tctrl %0d ps, grid %0d ps", source, stop_time, tctrl, grid);
  end

  // reset
  initial #(RESET_RELEASE) rst_n = 1'b1;

  // read the filesource table: time INP INN MODE1 MODE0 a line
  real times [$], inps [$], inns [$], mode1s [$], mode0s [$];

  task automatic read_source();
    int file, number, count;
    string line, extra;
    real t, p, n, m1, m0;

    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", source);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      count = $sscanf(line, "%g %g %g %g %g %s", t, p, n, m1, m0, extra);
      if (count == 5) begin
        if (times.size() > 0 && t * 1e12 <= times[times.size() - 1])
          $fatal(1, "model_tb: %s:%0d: time %g s does not increase", source, number, t);
        times.push_back(t * 1e12);
        inps.push_back(p);
        inns.push_back(n);
        mode1s.push_back(m1);
        mode0s.push_back(m0);
      end else if (count > 0 || line.len() > 1 && line[0] != "#")
        $fatal(1, "model_tb: %s:%0d: expected time INP INN MODE1 MODE0", source, number);
    end
    $fclose(file);
    if (times.size() < 2) $fatal(1, "model_tb: %s holds fewer than two points", source);
    $display("model_tb: %0d points from %s", times.size(), source);
  endtask

  // linear interpolation of the table, for times that only increase
  int segment = 0;

  function real table_value(input real at, input bit negative);
    real share;
    while (segment + 2 < times.size() && times[segment + 1] <= at) segment++;
    if (at <= times[0]) return negative ? inns[0] : inps[0];
    if (at >= times[times.size() - 1]) return negative ? inns[times.size() - 1] : inps[times.size() - 1];
    share = (at - times[segment]) / (times[segment + 1] - times[segment]);
    if (negative) return inns[segment] + (inns[segment + 1] - inns[segment]) * share;
    return inps[segment] + (inps[segment + 1] - inps[segment]) * share;
  endfunction

  // Drive the inputs in held steps while any subset tracks, each at its
  // midpoint's value so that the steps add no delay. The steps are one grid
  // long over the last FINE_SPAN before every sampling instant (T0 + tctrl)
  // and COARSE elsewhere, whose error has decayed by the sampling instant.
  // The model ignores its inputs while nothing tracks. Both keep the run short.
  localparam int FINE_SPAN = 16000;
  localparam int COARSE = 2000;
  localparam int FIRST_T0 = 50050;

  initial begin
    read_source();
    forever begin
      real now, phase, fine_start, next;
      wait (macro.sample_pin != 4'b0000);
      now = $realtime;
      phase = now - (FIRST_T0 + tctrl - FINE_SPAN - grid / 2.0);
      phase = phase - T_SLOT * $floor(phase / T_SLOT);
      fine_start = now - phase;
      if (phase < FINE_SPAN + grid) next = now + grid;
      else next = fine_start + T_SLOT < now + COARSE ? fine_start + T_SLOT : now + COARSE;
      inp = table_value((now + next) / 2.0, 1'b0);
      inn = table_value((now + next) / 2.0, 1'b1);
      #(next - now);
    end
  end

  // mode pins at the midpoint of every table segment where they change
  initial begin
    logic [1:0] level;
    wait (times.size() > 1);
    mode = {mode1s[0] > 0.5, mode0s[0] > 0.5};
    for (int i = 0; i + 1 < times.size(); i++) begin
      level = {mode1s[i] + mode1s[i + 1] > 1.0, mode0s[i] + mode0s[i + 1] > 1.0};
      if (level != mode) begin
        if (times[i] > $realtime) #(times[i] - $realtime);
        mode = level;
      end
    end
  end

  // report conversions at the time valid reaches the pins
  always @(posedge valid) begin
    #1;
    $display("CONV %0d %0d %0d", $time - 1 + tctrl, code, signs);
  end

  initial begin
    #1;
    #(stop_time - 1);
    $display("DONE");
    $finish;
  end

endmodule
