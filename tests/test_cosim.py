"""ngspice d_cosim test of the Okeweave wrapper's port order."""

import subprocess
from pathlib import Path

import pytest

from okeweave import frame, ideal, measure
from okeweave.cases import read_case
from okeweave.stimulus import write_source
from okeweave.vcd import read_vcd

ROOT = Path(__file__).resolve().parent.parent
CORE = ("top3 top2 top1 top0 sample3 sample2 sample1 sample0 sign3 sign2 sign1 sign0 join tc_reset "
        "trim_step cmp_req arm7 arm6 arm5 arm4 arm3 arm2 arm1 arm0 release").split()
DEC = [f"dec{bit}" for bit in range(7, -1, -1)]
RESULT = measure.CODE_NAMES + ["valid"] + measure.SIGNS_NAMES
DELAY_NS = 0.7

DECK = """okeweave cosim port order
vclk clk_bit 0 PULSE(0 1.8 0 100p 100p 3.025n 6.25n)
vsam clk_sample 0 PULSE(0 1.8 46.875n 100p 100p 49.9n 100n)
vrst rst_n 0 PWL(0 0 10n 0 10.1n 1.8)
vdec dec 0 DC {decision}
asrc %vd([inp 0 inn 0 mode1 0 mode0 0]) src
.model src filesource (file="{source}" amploffset=[0 0 0 0] amplscale=[1 1 1.8 1.8]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
vother dec_other 0 DC {other}
rinp inp 0 1meg
rinn inn 0 1meg
rm1 mode1 0 1meg
rm0 mode0 0 1meg
abr [rst_n clk_bit clk_sample mode1 mode0 {dec_nets}] [rst_n_d clk_bit_d clk_sample_d mode1_d mode0_d {dec_bits}] bridge
.model bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
adut [rst_n_d clk_bit_d clk_sample_d mode1_d mode0_d {dec_bits}] [{outputs}] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{image}"] delay={delay}n
.control
set num_threads=1
tran 0.1n {stop}n
eprvcd {result} > okeweave.vcd
eprvcd {core} > core.vcd
.endc
.end
"""


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("cosim") / "okeweave_cosim.vvp"
    print(f"compiling {path}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), "-s", "okeweave_cosim",
                           str(ROOT / "rtl" / "okeweave_ctrl.sv"),
                           str(ROOT / "benches" / "cosim" / "okeweave_cosim.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


@pytest.mark.parametrize("decision", [1, 0])
def test_port_order_through_ngspice(image, tmp_path, decision):
    # dec7 is held at the decision and every other latch at its opposite, so a
    # swapped bit shows in the code
    case = read_case(ROOT / "tests" / "cases" / "modes.csv")
    source = tmp_path / "modes.src"
    write_source(case, source)
    deck = tmp_path / "deck.cir"
    deck.write_text(DECK.format(decision=1.8 * decision, other=1.8 * (1 - decision), source=source, image=image, delay=DELAY_NS,
                                dec_nets=" ".join("dec" if bit == "dec7" else "dec_other" for bit in DEC),
                                dec_bits=" ".join(f"{bit}_d" for bit in DEC),
                                outputs=" ".join(CORE + RESULT), stop=frame.stop_time(case.last_slot) * 1e9,
                                result=" ".join(["valid"] + measure.CODE_NAMES + measure.SIGNS_NAMES),
                                core=" ".join(CORE)))
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    # conversions in their slots with the ideal signs, the code set by the decision
    conversions = measure.read_conversions(tmp_path / "okeweave.vcd")
    results = measure.code_errors(conversions, case.windows(), case.x)
    assert len(conversions) == len(case.windows()) == 7
    assert not any(r.late for r in results)
    assert measure.sign_error_count(results) == 0
    assert {c.code for c in conversions} == {0x80 if decision else 0x7F}

    # core outputs of window 0 (slot 0 converts)
    core = read_vcd(tmp_path / "core.vcd", CORE)
    t0 = frame.t0_fs(0)
    delay = int(DELAY_NS * 1e6)

    def first_change(name, value, after):
        return next(t for t, v in core[name] if v == value and t > after)

    for k in range(4):
        assert abs(first_change(f"top{k}", 0, t0 - 1e6) - (t0 + delay)) < 100_000
        assert abs(first_change(f"sample{k}", 0, t0 - 1e6) - (t0 + frame.T_BIT_FS // 2 + delay)) < 200_000
    assert abs(first_change("join", 1, t0 - 1e6) - (t0 + frame.T_BIT_FS // 2 + delay)) < 200_000
    assert abs(first_change("tc_reset", 0, t0 - 1e6) - (t0 + delay)) < 100_000
    assert abs(first_change("trim_step", 1, t0 - 1e6) - (t0 + frame.T_BIT_FS // 2 + delay)) < 200_000
    assert abs(first_change("release", 0, t0 - 1e6) - (t0 + frame.T_BIT_FS // 2 + delay)) < 200_000
    assert abs(first_change("release", 1, t0) - (t0 + 21 * frame.T_BIT_FS // 2 + delay)) < 200_000

    # the pointer walks arm7 to arm0 from cycle 1 to cycle 8, one at a time
    for i in range(8):
        launch = t0 + (8 - i) * frame.T_BIT_FS + delay
        assert abs(first_change(f"arm{i}", 1, t0) - launch) < 100_000
        assert abs(first_change(f"arm{i}", 0, t0) - (launch + frame.T_BIT_FS)) < 100_000
    requests = [t for t, v in core["cmp_req"] if v == 1 and t0 < t < t0 + 16 * frame.T_BIT_FS]
    assert len(requests) == 8
    assert abs(requests[0] - (t0 + frame.T_BIT_FS + delay)) < 100_000

    # slot 1 has b1 = 0, so every sign goes low at cycle 11 of slot 0
    assert ideal.sign_bits(2)[1] == 0
    for k in range(4):
        assert abs(first_change(f"sign{k}", 0, t0) - (t0 + 11 * frame.T_BIT_FS + delay)) < 100_000
