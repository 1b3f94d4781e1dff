"""Icarus tests of the real-number model with the controller."""

import math
import subprocess

import numpy as np
import pytest

from okeweave import frame, ideal, model, stimulus
from okeweave.cases import Case
from okeweave.frame import LSB

# Time from the start of tracking (cycle 11 falling) to the sampling instant at N = 1
TRACK_TIME = 28.125e-9

def total_capacitance(params):
    return sum(params[f"c_{node}"] for node in model.NODES if node.startswith("bp"))


def random_codes(count, seed, margin=0):
    rng = np.random.default_rng(seed)
    return [int(code) for code in rng.integers(margin, 256 - margin, count)]


def centre_case(window_modes, targets):
    """A case whose windows put y on the centres of the target codes, each sample p y."""
    slot_signs = ideal.signs(4 * len(window_modes) + 4)
    x, modes = {-1: 0.0}, [window_modes[0]]
    slot = 0
    for index, (mode, code) in enumerate(zip(window_modes, targets)):
        following = window_modes[index + 1] if index + 1 < len(window_modes) else mode
        for _ in range(ideal.window_size(mode)):
            x[slot] = slot_signs[slot] * (code - 127.5) * LSB
            modes.append(following)
            slot += 1
    return Case("centres", list(range(-1, slot)), x, modes)


def n1_case(values):
    """N = 1 slots whose signed samples p x are the given values."""
    slot_signs = ideal.signs(len(values) + 4)
    x = {-1: 0.0, **{slot: slot_signs[slot] * value for slot, value in enumerate(values)}}
    return Case("n1", list(range(-1, len(values))), x, [0] * (len(values) + 1))


def run_case(case, params, folder, seed=1, **options):
    source = folder / "case.src"
    stimulus.write_source(case, source)
    params_path = folder / "params.txt"
    model.write_params(params_path, params, "test parameters")
    print(f"running {len(case.slots)} slots")
    return model.run(params_path, source, folder, seed, frame.stop_time(case.last_slot), **options)


def check_windows(case, conversions):
    windows = case.windows()
    slot_signs = ideal.signs(len(case.slots) + 4)
    assert len(conversions) == len(windows)
    for window, conversion in zip(windows, conversions):
        earliest, latest = frame.valid_window_fs(window.converting_slot)
        assert earliest <= round(conversion.time * 1e15) < latest
        assert conversion.signs == ideal.signs_word(ideal.window_signs(window, slot_signs))
    return windows


# Parameter files

def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_lines():
    return [f"{name} = {value!r}" for name, value in model.ideal_params().items()]


LAST = model.PARAMETERS[-1]

BAD_FILES = {
    "missing": (lambda lines: lines[:-1], f"parameter '{LAST}' is missing"),
    "unknown": (lambda lines: lines + ["c_tcx = 1e-15"], "unknown parameter 'c_tcx'"),
    "repeated": (lambda lines: lines + ["offset = 1e-3"], "parameter 'offset' given twice"),
    "malformed value": (lambda lines: lines[:-1] + [f"{LAST} = 0.1x"],
                        f"malformed value '0.1x' for {LAST}"),
    "no equals": (lambda lines: lines[:-1] + [f"{LAST} 0.1"], "expected 'name = value'"),
    "no value": (lambda lines: lines[:-1] + [f"{LAST} ="], "expected 'name = value'"),
    "not a number": (lambda lines: lines[:-1] + [f"{LAST} = nan"],
                     f"malformed value 'nan' for {LAST}"),
    "two numbers": (lambda lines: lines[:-1] + [f"{LAST} = 0.1 0.2"],
                    f"malformed value '0.1 0.2' for {LAST}"),
}


def test_reader_takes_a_written_file(tmp_path):
    params = model.ideal_params()
    params["offset"] = 1.25e-3
    model.write_params(tmp_path / "p.txt", params, "two\nlines")
    assert model.read_params(tmp_path / "p.txt") == params


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_reader_refuses(tmp_path, case):
    change, message = BAD_FILES[case]
    path = write_lines(tmp_path / "p.txt", ["# comment"] + change(ideal_lines()))
    with pytest.raises(model.ModelError, match=message):
        model.read_params(path)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print(f"compiling into {folder}")
    return model.compile_model(folder)


def model_messages(image, params_path, folder):
    case = centre_case([0], [100])
    source = folder / "case.src"
    stimulus.write_source(case, source)
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={params_path}", "+model_seed=1",
                           f"+source={source}", "+stop_ps=200000"],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_model_refuses(image, tmp_path, case):
    change, message = BAD_FILES[case]
    path = write_lines(tmp_path / "p.txt", ["# comment"] + change(ideal_lines()))
    code, text = model_messages(image, path, tmp_path)
    assert code != 0 and "FATAL" in text
    assert message in text, text


def test_model_refuses_a_missing_file(image, tmp_path):
    code, text = model_messages(image, tmp_path / "absent.txt", tmp_path)
    assert code != 0 and "cannot open parameter file" in text


def test_model_prints_every_parameter(image, tmp_path):
    path = write_lines(tmp_path / "p.txt", ideal_lines())
    code, text = model_messages(image, path, tmp_path)
    assert code == 0, text
    printed = [line for line in text.splitlines() if line.startswith("model: ")]
    assert [line.split()[1] for line in printed[:len(model.PARAMETERS)]] == list(model.PARAMETERS)


# Conversions

@pytest.mark.parametrize("window_modes", [[0] * 8, [1] * 6, [2] * 4, [3] * 6,
                                          [0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]],
                         ids=["n1", "n2", "n4", "mode3", "every_pair"])
def test_ideal_parameters_give_ideal_codes(tmp_path, window_modes):
    targets = [0] + random_codes(len(window_modes) - 2, seed=300 + len(window_modes)) + [255]
    case = centre_case(window_modes, targets)
    conversions = run_case(case, model.ideal_params(), tmp_path)
    check_windows(case, conversions)
    assert [conversion.code for conversion in conversions] == targets
    print(f"{len(targets)} codes match")


@pytest.mark.parametrize("mode", [0, 1, 2])
def test_parasitic_cancels_and_refers_offset(tmp_path, mode):
    params = model.ideal_params()
    params["c_tcp"] = params["c_tcn"] = 0.25 * total_capacitance(params)
    attenuation = 1 / 1.25
    targets = random_codes(6, seed=310 + mode, margin=4)
    case = centre_case([mode] * 6, targets)

    conversions = run_case(case, params, tmp_path / "plain")
    assert [conversion.code for conversion in conversions] == targets

    params["offset"] = 3 * LSB * attenuation
    conversions = run_case(case, params, tmp_path / "offset")
    assert [conversion.code for conversion in conversions] == [code - 3 for code in targets]
    print("parasitic cancels, offset moves every code by 3")


def reference_codes(values, offset=0.0, memory=0.0, residue=0.0):
    """SAR of each y with the comparator's trip point, memory and settling residue."""
    codes = []
    last = 0
    for y in values:
        dac, code, step = 0.0, 0, 0.0
        for bit in range(7, -1, -1):
            trip = offset + (memory if last else -memory)
            # the last step is short by the residue, so y - dac reads high by residue * step
            decision = int((y - dac) + residue * step > trip)
            last = decision
            code |= decision << bit
            if bit:
                step = (1 if decision else -1) * 2 ** (bit - 1) * LSB
                dac += step
        codes.append(code)
    return codes


@pytest.mark.parametrize("residue", [0.2, -0.2], ids=["short", "overshoot"])
def test_memory_and_residue_follow_the_reference(tmp_path, residue):
    rng = np.random.default_rng(320)
    values = rng.uniform(-1.15, 1.15, 24)
    case = n1_case(values)

    params = model.ideal_params()
    params.update(memory=0.7 * LSB, settle_residue=residue, offset=-0.3 * LSB)
    conversions = run_case(case, params, tmp_path)
    check_windows(case, conversions)
    expected = reference_codes(values, offset=-0.3 * LSB, memory=0.7 * LSB, residue=residue)
    plain = [ideal.ideal_code(value) for value in values]
    assert [conversion.code for conversion in conversions] == expected
    assert expected != plain
    print(f"{sum(a != b for a, b in zip(expected, plain))} of 24 codes moved as the reference says")


def test_noise_spreads_codes_with_its_seed(tmp_path):
    case = n1_case([10 * LSB] * 96)
    params = model.ideal_params()
    params["noise_rms"] = LSB

    codes = [conversion.code for conversion in run_case(case, params, tmp_path / "a", seed=7)]
    again = [conversion.code for conversion in run_case(case, params, tmp_path / "b", seed=7)]
    other = [conversion.code for conversion in run_case(case, params, tmp_path / "c", seed=8)]
    assert codes == again
    assert codes != other

    # y sits on the 138/137 threshold, so the codes centre on 137.5 with about one LSB of spread
    spread = np.std(codes)
    assert abs(np.mean(codes) - 137.5) < 0.35
    assert 0.7 < spread < 1.5
    print(f"mean {np.mean(codes):.2f}, spread {spread:.2f} LSB")


def test_tracking_constant_and_pedestal(tmp_path):
    params = model.ideal_params()
    params.update({name: 10e-9 for name in model.TRACK_TABLE if "tau" in name})
    settled = 1 - math.exp(-TRACK_TIME / 10e-9)
    codes = [20, 60, 100, 160, 200, 236]
    case = n1_case([(code - 127.5) * LSB / settled for code in codes])
    conversions = run_case(case, params, tmp_path / "track")
    assert [conversion.code for conversion in conversions] == codes

    # a linear pedestal is a gain on the differential sample; a constant one cancels
    params = model.ideal_params()
    params.update(pedestal0=5e-3, pedestal1=-0.04)
    case = n1_case([(code - 127.5) * LSB / 0.96 for code in codes])
    conversions = run_case(case, params, tmp_path / "pedestal")
    assert [conversion.code for conversion in conversions] == codes
    print("tracking and pedestal land on the expected centres")


def test_cross_slot_coupling(tmp_path):
    params = model.ideal_params()
    total = total_capacitance(params)
    params["c_cross"] = 0.02 * total / 4
    window_count = 6
    targets = random_codes(window_count, seed=330, margin=8)
    case = centre_case([1] * window_count, targets)
    slot_signs = ideal.signs(2 * window_count + 4)
    x = case.x

    # The later subsets C and D track slot 0's input with slot 1's sign while A and B
    # float. Four pairs of c_cross then add 0.02 of p1 x0 to y, and the DAC and the
    # sample share the same joined capacitance.
    expected = []
    for window in range(window_count):
        first = 2 * window
        y = (slot_signs[first] * x[first] + slot_signs[first + 1] * x[first + 1]) / 2
        y += 0.02 * slot_signs[first + 1] * x[first]
        expected.append(ideal.ideal_code(y))
    conversions = run_case(case, params, tmp_path)
    assert [conversion.code for conversion in conversions] == expected
    assert expected != targets
    print(f"coupling moves {sum(a != b for a, b in zip(expected, targets))} of {window_count} codes")


def test_model_refuses_a_residue_of_a_whole_step(image, tmp_path):
    lines = [line for line in ideal_lines() if not line.startswith("settle_residue")]
    path = write_lines(tmp_path / "p.txt", lines + ["settle_residue = -1"])
    code, text = model_messages(image, path, tmp_path)
    assert code != 0 and "settle_residue = -1 is outside -1 to 1" in text


def tracked(level, tau):
    """Bottom plate after TRACK_TIME from VCM toward level."""
    return level + (0.6 - level) * math.exp(-TRACK_TIME / tau)


def test_model_reproduces_the_tracking_table(tmp_path):
    # a table whose sides differ and whose values differ at every level
    params = model.ideal_params()
    levels = [params[f"track_level{index}"] for index in range(model.TRACK_LEVELS)]
    tau_p = [4e-9 + 1e-9 * index for index in range(model.TRACK_LEVELS)]
    tau_n = [12e-9 - 0.8e-9 * index for index in range(model.TRACK_LEVELS)]
    for index in range(model.TRACK_LEVELS):
        params[f"track_tau_p{index}"] = tau_p[index]
        params[f"track_tau_n{index}"] = tau_n[index]

    # Each P plate sits on a table level or halfway between two, with its N plate
    # mirrored about VCM. The expected code uses the table's own points.
    def table(v, taus):
        return float(np.interp(v, levels, taus))

    plates, expected = [], []
    for v_p in (0.15, 0.3, 0.45, 0.75, 0.9, 1.05, 0.675, 0.975, 0.225):
        v_n = 1.2 - v_p
        y = tracked(v_p, table(v_p, tau_p)) - tracked(v_n, table(v_n, tau_n))
        fraction = y / LSB - math.floor(y / LSB)
        assert 0.05 < fraction < 0.95, f"{v_p} V lands {fraction:.2f} LSB into its code"
        plates.append(v_p)
        expected.append(ideal.ideal_code(y))
    case = n1_case([2 * (v_p - 0.6) for v_p in plates])
    conversions = run_case(case, params, tmp_path)
    print(f"codes {[c.code for c in conversions]}, expected {expected}")
    assert [conversion.code for conversion in conversions] == expected

    # the same plates with the sides' tables swapped land elsewhere
    swapped = {**params, **{f"track_tau_p{index}": tau_n[index] for index in range(model.TRACK_LEVELS)},
               **{f"track_tau_n{index}": tau_p[index] for index in range(model.TRACK_LEVELS)}}
    conversions = run_case(case, swapped, tmp_path / "swapped")
    assert [conversion.code for conversion in conversions] != expected


def test_undecided_comparison_ends_in_dn(tmp_path):
    # a decision slower than the comparator clock leaves every latch to its default
    params = model.ideal_params()
    params["decision_time"] = 4e-9
    case = n1_case([(code - 127.5) * LSB for code in (40, 200)])
    conversions = run_case(case, params, tmp_path)
    print(f"codes {[c.code for c in conversions]}")
    assert [conversion.code for conversion in conversions] == [0, 0]


def test_decision_time_follows_the_residue(tmp_path):
    # 1 mV decides in 1.5 ns and every e-fold smaller takes 0.2 ns more, so
    # 0.05 uV above the last threshold misses the 3.1 ns clock and latch 0
    # stays clear, while 5 uV decides in time
    params = model.ideal_params()
    params.update(decision_time=1.5e-9, decision_slope=0.2e-9)
    values = [(140 - 127.5) * LSB, (141 - 128) * LSB + 0.05e-6, (141 - 128) * LSB + 5e-6]
    conversions = run_case(n1_case(values), params, tmp_path)
    print(f"codes {[c.code for c in conversions]}")
    assert [conversion.code for conversion in conversions] == [140, 140, 141]
