// Okeweave model testbench

`timescale 1ps/1ps

module model_tb;

  localparam int T_BIT = 6250;
  localparam int T_SLOT = 100000;

  // bench frame of the whole-converter decks (clock midpoint crossings)
  localparam int CLK_BIT_FIRST = 50;
  localparam int CLK_SAMPLE_FIRST = 46925;
  localparam int RESET_RELEASE = 10050;

  logic       clk_bit = 1'b0, clk_sample = 1'b0, rst_n = 1'b0;
  logic [1:0] mode = 2'd0;
  logic       decision;
  logic [7:0] code;
  logic       valid;
  logic [3:0] signs, top, sample, sign;
  logic       join_en, tc_reset, trim_step, cmp_req;
  logic [6:0] up, dn;

  real inp = 0.6, inn = 0.6;
  real vrefp = 1.2, vcm = 0.6, vrefn = 0.0, vdda = 1.8, vss = 0.0;

  int tctrl = 700;
  int grid = 250;
  int stop_time;
  string source;

  okeweave_ctrl ctrl (.*);

  // controller outputs reach the core after its clock-to-output bound
  logic [3:0] top_pin = 4'hF, sample_pin = 4'h0, sign_pin = 4'h0;
  logic       join_pin = 1'b0, tc_reset_pin = 1'b1, trim_step_pin = 1'b0, cmp_req_pin = 1'b0;
  logic [6:0] up_pin = 7'd0, dn_pin = 7'd0;

  always @(top)       top_pin       <= #(tctrl) top;
  always @(sample)    sample_pin    <= #(tctrl) sample;
  always @(sign)      sign_pin      <= #(tctrl) sign;
  always @(join_en)   join_pin      <= #(tctrl) join_en;
  always @(tc_reset)  tc_reset_pin  <= #(tctrl) tc_reset;
  always @(up)        up_pin        <= #(tctrl) up;
  always @(dn)        dn_pin        <= #(tctrl) dn;
  always @(trim_step) trim_step_pin <= #(tctrl) trim_step;
  always @(cmp_req)   cmp_req_pin   <= #(tctrl) cmp_req;

  okeweave_model core (
    .INP(inp), .INN(inn), .VREFP(vrefp), .VCM(vcm), .VREFN(vrefn),
    .TOP(top_pin), .SAMPLE(sample_pin), .SIGN(sign_pin), .JOIN(join_pin), .TC_RESET(tc_reset_pin),
    .UP(up_pin), .DN(dn_pin), .TRIM_STEP(trim_step_pin), .CMP_REQ(cmp_req_pin), .DECISION(decision),
    .T4(1'b0), .T3(1'b0), .T2(1'b0), .T1(1'b0), .T0(1'b0), .VDDA(vdda), .VSS(vss));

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

  // clocks and reset
  initial begin
    #(CLK_BIT_FIRST);
    forever begin
      clk_bit = 1'b1;
      #(T_BIT / 2);
      clk_bit = 1'b0;
      #(T_BIT - T_BIT / 2);
    end
  end

  initial begin
    #(CLK_SAMPLE_FIRST);
    forever begin
      clk_sample = 1'b1;
      #(T_SLOT / 2);
      clk_sample = 1'b0;
      #(T_SLOT / 2);
    end
  end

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

  // Drive the inputs in held steps of one grid while any subset tracks, each
  // at its midpoint's value so that the steps add no delay. The model ignores
  // its inputs while nothing tracks, and this keeps the run short.
  initial begin
    read_source();
    forever begin
      real middle;
      wait (sample_pin != 4'b0000);
      middle = $realtime + grid / 2.0;
      inp = table_value(middle, 1'b0);
      inn = table_value(middle, 1'b1);
      #(grid);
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
