// Okeweave macro on the model

`timescale 1ps/1ps

module okeweave_macro (
  input  logic       clk_bit,
  input  logic       clk_sample,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  real        INP,
  input  real        INN,
  input  int         tctrl,
  output logic [7:0] code,
  output logic       valid,
  output logic [3:0] signs
);

  logic [7:0] dec, arm;
  logic [3:0] top, sample, sign;
  logic       join_en, tc_reset, trim_step, cmp_req, release_latches;

  real vrefp = 1.2, vcm = 0.6, vrefn = 0.0, vdda = 1.8, vss = 0.0;

  okeweave_ctrl ctrl (.*, .\release (release_latches));

  // controller outputs reach the core after its clock-to-output bound
  logic [3:0] top_pin = 4'hF, sample_pin = 4'h0, sign_pin = 4'h0;
  logic       join_pin = 1'b0, tc_reset_pin = 1'b1, trim_step_pin = 1'b0, cmp_req_pin = 1'b0;
  logic [7:0] arm_pin = 8'd0;
  logic       release_pin = 1'b1;

  always @(top)       top_pin       <= #(tctrl) top;
  always @(sample)    sample_pin    <= #(tctrl) sample;
  always @(sign)      sign_pin      <= #(tctrl) sign;
  always @(join_en)   join_pin      <= #(tctrl) join_en;
  always @(tc_reset)  tc_reset_pin  <= #(tctrl) tc_reset;
  always @(trim_step) trim_step_pin <= #(tctrl) trim_step;
  always @(cmp_req)   cmp_req_pin   <= #(tctrl) cmp_req;
  always @(arm)       arm_pin       <= #(tctrl) arm;
  always @(release_latches) release_pin <= #(tctrl) release_latches;

  okeweave_model core (
    .INP(INP), .INN(INN), .VREFP(vrefp), .VCM(vcm), .VREFN(vrefn),
    .TOP(top_pin), .SAMPLE(sample_pin), .SIGN(sign_pin), .JOIN(join_pin), .TC_RESET(tc_reset_pin),
    .TRIM_STEP(trim_step_pin), .CMP_REQ(cmp_req_pin), .ARM(arm_pin), .RELEASE(release_pin), .DEC(dec),
    .T4(1'b0), .T3(1'b0), .T2(1'b0), .T1(1'b0), .T0(1'b0), .VDDA(vdda), .VSS(vss));

endmodule
