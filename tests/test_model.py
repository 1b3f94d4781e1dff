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

SIDE_UNITS = 128


def total_capacitance(params):
    return sum(params[f"c_{node}"] for node in model.NODES if node.startswith("bp"))


def centre_case(window_modes, seed, margin=0):
    """A case whose windows put y on random code centres; returns the case and its targets."""
    rng = np.random.default_rng(seed)
    slot_signs = ideal.signs(4 * len(window_modes) + 4)
    x, modes, targets = {-1: 0.0}, [window_modes[0]], []
    slot = 0
    for index, mode in enumerate(window_modes):
        following = window_modes[index + 1] if index + 1 < len(window_modes) else mode
        code = int(rng.integers(margin, 256 - margin))
        y = (code - 127.5) * LSB
        targets.append(code)
        for _ in range(ideal.window_size(mode)):
            x[slot] = slot_signs[slot] * y
            modes.append(following)
            slot += 1
    return Case("centres", list(range(-1, slot)), x, modes), targets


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


BAD_FILES = {
    "missing": (lambda lines: lines[:-1], "parameter 'settle_residue' is missing"),
    "unknown": (lambda lines: lines + ["c_tcx = 1e-15"], "unknown parameter 'c_tcx'"),
    "repeated": (lambda lines: lines + ["offset = 1e-3"], "parameter 'offset' given twice"),
    "malformed value": (lambda lines: lines[:-1] + ["settle_residue = 0.1x"],
                        "malformed value '0.1x' for settle_residue"),
    "no equals": (lambda lines: lines[:-1] + ["settle_residue 0.1"], "expected 'name = value'"),
    "no value": (lambda lines: lines[:-1] + ["settle_residue ="], "expected 'name = value'"),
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
    case, _ = centre_case([0], 1)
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
    case, targets = centre_case(window_modes, seed=300 + len(window_modes))
    targets[0], targets[-1] = 0, 255
    case, targets = centre_case_with(case, window_modes, targets)
    conversions = run_case(case, model.ideal_params(), tmp_path)
    check_windows(case, conversions)
    assert [conversion.code for conversion in conversions] == targets
    print(f"{len(targets)} codes match")


def centre_case_with(case, window_modes, targets):
    """The same windows with the given target codes."""
    slot_signs = ideal.signs(len(case.slots) + 4)
    x = dict(case.x)
    slot = 0
    for mode, code in zip(window_modes, targets):
        for _ in range(ideal.window_size(mode)):
            x[slot] = slot_signs[slot] * (code - 127.5) * LSB
            slot += 1
    return Case(case.name, case.slots, x, case.modes), targets


@pytest.mark.parametrize("mode", [0, 1, 2])
def test_parasitic_cancels_and_refers_offset(tmp_path, mode):
    params = model.ideal_params()
    params["c_tcp"] = params["c_tcn"] = 0.25 * total_capacitance(params)
    attenuation = 1 / 1.25
    case, targets = centre_case([mode] * 6, seed=310 + mode, margin=4)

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
            decision = int((y - dac) - residue * -step > trip)
            last = decision
            code |= decision << bit
            if bit:
                step = (1 if decision else -1) * 2 ** (bit - 1) * LSB
                dac += step
        codes.append(code)
    return codes


def test_memory_and_residue_follow_the_reference(tmp_path):
    rng = np.random.default_rng(320)
    values = rng.uniform(-1.15, 1.15, 24)
    case = Case("random", list(range(-1, 24)), {-1: 0.0, **{slot: 0.0 for slot in range(24)}}, [0] * 25)
    slot_signs = ideal.signs(30)
    x = {-1: 0.0, **{slot: slot_signs[slot] * values[slot] for slot in range(24)}}
    case = Case("random", case.slots, x, case.modes)

    params = model.ideal_params()
    params.update(memory=0.7 * LSB, settle_residue=0.2, offset=-0.3 * LSB)
    conversions = run_case(case, params, tmp_path)
    check_windows(case, conversions)
    expected = reference_codes(values, offset=-0.3 * LSB, memory=0.7 * LSB, residue=0.2)
    plain = [ideal.ideal_code(value) for value in values]
    assert [conversion.code for conversion in conversions] == expected
    assert expected != plain
    print(f"{sum(a != b for a, b in zip(expected, plain))} of 24 codes moved as the reference says")


def test_noise_spreads_codes_with_its_seed(tmp_path):
    slots = 96
    y = 10 * LSB
    slot_signs = ideal.signs(slots + 4)
    case = Case("noise", list(range(-1, slots)),
                {-1: 0.0, **{slot: slot_signs[slot] * y for slot in range(slots)}}, [0] * (slots + 1))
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
    params["track_tau0"] = 10e-9
    settled = 1 - math.exp(-TRACK_TIME / 10e-9)
    values = [(code - 127.5) * LSB / settled for code in (20, 60, 100, 160, 200, 236)]
    slot_signs = ideal.signs(10)
    case = Case("track", list(range(-1, 6)),
                {-1: 0.0, **{slot: slot_signs[slot] * value for slot, value in enumerate(values)}}, [0] * 7)
    conversions = run_case(case, params, tmp_path / "track")
    assert [conversion.code for conversion in conversions] == [20, 60, 100, 160, 200, 236]

    # a linear pedestal is a gain on the differential sample; a constant one cancels
    params = model.ideal_params()
    params.update(pedestal0=5e-3, pedestal1=-0.04)
    values = [(code - 127.5) * LSB / 0.96 for code in (20, 60, 100, 160, 200, 236)]
    case = Case("pedestal", case.slots,
                {-1: 0.0, **{slot: slot_signs[slot] * value for slot, value in enumerate(values)}}, [0] * 7)
    conversions = run_case(case, params, tmp_path / "pedestal")
    assert [conversion.code for conversion in conversions] == [20, 60, 100, 160, 200, 236]
    print("tracking and pedestal land on the expected centres")


def test_cross_slot_coupling(tmp_path):
    params = model.ideal_params()
    total = total_capacitance(params)
    params["c_cross"] = 0.02 * total / 4
    window_count = 6
    case, targets = centre_case([1] * window_count, seed=330, margin=8)
    slot_signs = ideal.signs(2 * window_count + 4)

    # The later subsets C and D track slot 0's input with slot 1's sign while A and B
    # float. Four pairs of c_cross then add 0.02 of p1 x0 to y, and the DAC and the
    # sample share the same joined capacitance.
    x = dict(case.x)
    for window in range(window_count):
        first = 2 * window
        x[first] = slot_signs[first] * (targets[window] - 127.5) * LSB
        x[first + 1] = slot_signs[first + 1] * (targets[window] - 127.5) * LSB
    case = Case(case.name, case.slots, x, case.modes)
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
