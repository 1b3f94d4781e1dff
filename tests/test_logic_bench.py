"""The controller's logic bench and reset test catch what they must."""

import pytest

from okeweave import logic, model

# Controller stand-in that never converts, with valid left unknown when asked
STAND_IN = """`timescale 1ps/1ps
module okeweave_ctrl (
  input  logic       clk_bit, clk_sample, rst_n,
  input  logic [1:0] mode,
  input  logic [7:0] dec,
  output logic [7:0] code,
  output logic       valid,
  output logic [3:0] signs, top, sample, sign,
  output logic       join_en, tc_reset, trim_step, cmp_req,
  output logic [7:0] arm,
  output logic       \\release 
);
  assign code = 8'd0;
  assign valid = {valid};
  assign signs = 4'd0;
  assign top = 4'hF;
  assign sample = 4'd0;
  assign sign = 4'd0;
  assign join_en = 1'b0;
  assign tc_reset = 1'b1;
  assign trim_step = 1'b0;
  assign cmp_req = 1'b0;
  assign arm = 8'd0;
  assign \\release  = 1'b1;
endmodule
"""


def stand_in(folder, valid):
    path = folder / "stand_in.sv"
    path.write_text(STAND_IN.replace("{valid}", valid))
    return path


def test_figures_are_read():
    text = "logic_tb: plan\nchecks = 12\nfailures = 0\n"
    assert logic.figures(text, ("checks", "failures")) == {"checks": 12, "failures": 0}


@pytest.mark.parametrize("text", ["checks = 12\n", "checks = 12\nfailures = 1\nfailures = 0\n",
                                  "checks = 12\nfailures = many\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text, ("checks", "failures"))


def test_reset_test_passes_on_the_rtl(tmp_path):
    result = logic.reset_test([logic.RTL], tmp_path)
    print(f"{result['unknown_outputs']} unknown of {result['output_bits']} output bits")
    assert result["unknown_outputs"] == 0
    assert result["output_bits"] == 37 * result["samples"] > 0


def test_reset_test_counts_every_unknown_bit(tmp_path):
    result = logic.reset_test([stand_in(tmp_path, "1'bx")], tmp_path)
    print(f"{result['unknown_outputs']} unknown in {result['samples']} samples")
    assert result["unknown_outputs"] == result["samples"] > 0


def test_logic_bench_fails_a_controller_that_never_converts(tmp_path):
    params = tmp_path / "ideal.txt"
    model.write_params(params, model.ideal_params(), "ideal core")
    result = logic.logic_bench([stand_in(tmp_path, "1'b0")], params, tmp_path)
    print(f"{result['failures']} of {result['checks']} checks failed over {result['windows']} windows")
    assert result["failures"] >= result["windows"] > 0


def test_netlist_release_port_is_escaped(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module m (release, release_at_fall);\n output release;\n"
                       " wire \\release ;\n inv x (.A(a), .Y(release));\nendmodule\n")
    text = logic.escaped_netlist(netlist, tmp_path / "copy").read_text()
    print(text)
    assert text.count("\\release ") == 4
    assert "release_at_fall" in text and "\\release_at_fall" not in text


def test_missing_design_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.reset_test([tmp_path / "absent.sv"], tmp_path)
