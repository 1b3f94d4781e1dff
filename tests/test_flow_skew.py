"""Request skew bound of the flow report on a netlist with annotated delays."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / \
    "sky130_fd_sc_hd__tt_025C_1v80.lib"

NETLIST = """module okeweave_ctrl (clk_bit, cmp_req, up, dn, sample, trim_step);
  input clk_bit;
  output cmp_req;
  output [0:0] up;
  output [0:0] dn;
  output [0:0] sample;
  output trim_step;
  wire request, step;
  sky130_fd_sc_hd__dfxtp_1 request_flop (.CLK(clk_bit), .Q(request));
  sky130_fd_sc_hd__dfxtp_1 step_flop (.CLK(clk_bit), .Q(step));
  sky130_fd_sc_hd__buf_1 request_buffer (.A(request), .X(cmp_req));
  sky130_fd_sc_hd__buf_1 up_buffer (.A(step), .X(up[0]));
  sky130_fd_sc_hd__buf_1 dn_buffer (.A(step), .X(dn[0]));
  sky130_fd_sc_hd__buf_1 sample_buffer (.A(step), .X(sample[0]));
  sky130_fd_sc_hd__buf_1 trim_buffer (.A(step), .X(trim_step));
endmodule
"""

SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design okeweave_ctrl
create_clock -name clk_bit -period 6.25 [get_ports clk_bit]
set_output_delay -clock clk_bit 0 [all_outputs]
read_sdf {sdf}
source {skew}
puts "slack = [request_skew_slack [lindex [sta::scenes] 0] 0.1]"
"""

# Exact delays: 0.3 ns from each flop's clock, then each output buffer's own
CELL = """ (CELL (CELLTYPE "{cell}") (INSTANCE {instance})
  (DELAY (ABSOLUTE (IOPATH {start} {end} ({delay}) ({delay})))))
"""


def delays(request_ns, step_ns):
    cells = [CELL.format(cell="sky130_fd_sc_hd__dfxtp_1", instance=flop, start="(posedge CLK)", end="Q", delay=0.3)
             for flop in ("request_flop", "step_flop")]
    cells.append(CELL.format(cell="sky130_fd_sc_hd__buf_1", instance="request_buffer", start="A", end="X",
                             delay=request_ns))
    cells += [CELL.format(cell="sky130_fd_sc_hd__buf_1", instance=buffer, start="A", end="X", delay=step_ns)
              for buffer in ("up_buffer", "dn_buffer", "sample_buffer", "trim_buffer")]
    return ('(DELAYFILE (SDFVERSION "3.0") (DESIGN "okeweave_ctrl") (TIMESCALE 1ns)\n'
            + "".join(cells) + ")\n")


def skew_slack(tmp_path, request_ns, step_ns):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    assert LIBERTY.is_file(), f"no Liberty {LIBERTY}"
    netlist = tmp_path / "skew.v"
    netlist.write_text(NETLIST)
    sdf = tmp_path / "skew.sdf"
    sdf.write_text(delays(request_ns, step_ns))
    script = tmp_path / "skew.tcl"
    script.write_text(SCRIPT.format(liberty=LIBERTY, netlist=netlist, sdf=sdf, skew=ROOT / "flow" / "skew.tcl"))
    print(f"timing a request {request_ns - step_ns:+.2f} ns from the steps")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("slack = ")]
    assert len(lines) == 1, done.stdout + done.stderr
    return float(lines[0].split()[-1])


@pytest.mark.parametrize("request_ns, step_ns, expected", [
    (0.1, 0.1, 0.1),     # request with the steps
    (0.1, 0.15, 0.05),   # 0.05 ns early, inside the bound
    (0.1, 0.3, -0.1),    # 0.2 ns early fails
    (0.3, 0.1, 0.3),     # 0.2 ns late
])
def test_request_skew_slack(tmp_path, request_ns, step_ns, expected):
    assert skew_slack(tmp_path, request_ns, step_ns) == pytest.approx(expected, abs=1e-4)


def test_unclocked_request_fails(tmp_path):
    netlist = tmp_path / "skew.v"
    netlist.write_text(NETLIST.replace("(clk_bit, cmp_req,", "(clk_bit, loose, cmp_req,")
                       .replace("  input clk_bit;\n", "  input clk_bit;\n  input loose;\n")
                       .replace(".A(request), .X(cmp_req)", ".A(loose), .X(cmp_req)"))
    sdf = tmp_path / "skew.sdf"
    sdf.write_text(delays(0.1, 0.1))
    script = tmp_path / "skew.tcl"
    script.write_text(SCRIPT.format(liberty=LIBERTY, netlist=netlist, sdf=sdf, skew=ROOT / "flow" / "skew.tcl"))
    print("timing a request that no clock edge launches")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    assert "no launch edge reaches both" in done.stdout + done.stderr
    assert not any(line.startswith("slack = ") for line in done.stdout.splitlines())
