"""Okeweave bench post scripts."""

import os
import sys
from pathlib import Path

from okeweave import measure
from okeweave.cases import CaseError, read_case
from okeweave.vcd import VcdError

SUBSETS = ("A", "B", "C", "D")


class PostError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def figure(name, value):
    print(f"{name} = {value:.6g}")


def judge_run(case, vcd_path, label):
    """Conversions of one run against the case, with the table printed."""
    print(f"{label}: reading {vcd_path}")
    conversion_list = measure.read_conversions(vcd_path)
    windows = case.windows()
    results = measure.code_errors(conversion_list, windows, case.x)

    print(f"{'window':>6} {'N':>2} {'slots':>7} {'signs':>7} {'y/V':>9} "
          f"{'ideal':>5} {'code':>5} {'error':>6}")
    for r in results:
        w = r.window
        slots = f"{w.first_slot}-{w.converting_slot}" if w.size > 1 else f"{w.first_slot}"
        signs = "".join("+" if p > 0 else "-" for p in r.signs)
        marks = (" sign" if r.sign_error else "") + (" late" if r.late else "")
        print(f"{w.index:>6} {w.size:>2} {slots:>7} {signs:>7} {r.y:>9.5f} "
              f"{r.ideal_code:>5} {r.conversion.code:>5} {r.error_lsb:>6.3f}{marks}")

    figure("conversions", len(conversion_list))
    figure("planned", len(windows))
    if len(conversion_list) < len(windows):
        raise PostError(f"{label}: {len(conversion_list)} conversions, {len(windows)} planned")
    if len(conversion_list) > len(windows):
        raise PostError(f"{label}: {len(conversion_list)} conversions, only {len(windows)} planned")
    return conversion_list, results


def post_codes(case_path):
    case = read_case(case_path)
    _, results = judge_run(case, run_folder() / "okeweave.vcd", case.name)
    figure("sign_errors", measure.sign_error_count(results))
    figure("code_error_lsb", measure.code_error_figure(results))


def post_ripple(case_path):
    case = read_case(case_path)
    folder = run_folder()
    quiet, quiet_results = judge_run(case, folder / "okeweave.vcd", "without ripple")
    rippled, ripple_results = judge_run(case, folder / "okeweave_ripple.vcd", "with ripple")
    figure("code_error_lsb", measure.code_error_figure(quiet_results))
    figure("ripple_code_error_lsb", measure.code_error_figure(ripple_results))
    figure("sign_errors", measure.sign_error_count(quiet_results)
           + measure.sign_error_count(ripple_results))
    figure("code_shift_lsb", measure.code_shift(quiet, rippled))


def read_table(path, columns):
    """Rows of a whitespace table with '#' comments, as lists of fields."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != columns:
            raise PostError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        rows.append((number, fields))
    if not rows:
        raise PostError(f"{path}: no rows")
    return rows


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{path}:{number}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise PostError(f"{path}:{number}: {text} is not finite")
    return value


def read_weights(path):
    weights = {}
    for number, (subset, text) in read_table(path, 2):
        if subset not in SUBSETS:
            raise PostError(f"{path}:{number}: unknown subset {subset}")
        if subset in weights:
            raise PostError(f"{path}:{number}: subset {subset} given twice")
        weights[subset] = _number(path, number, text)
    missing = [s for s in SUBSETS if s not in weights]
    if missing:
        raise PostError(f"{path}: no weight for subset {', '.join(missing)}")
    return weights


def read_power(path):
    records = []
    pins = set()
    for number, (pin, volts, amps) in read_table(path, 3):
        if pin in pins:
            raise PostError(f"{path}:{number}: pin {pin} given twice")
        pins.add(pin)
        records.append((pin, _number(path, number, volts), _number(path, number, amps)))
    return records


def post_weights(path):
    weights = read_weights(path)
    mean = sum(weights.values()) / len(weights)
    for subset, value in weights.items():
        print(f"subset {subset}: {value:.6g} V, {100 * (value - mean) / mean:+.4f} %")
    figure("weight_error_pct", measure.weight_error_pct([weights[s] for s in SUBSETS]))


def post_power(path):
    records = read_power(path)
    for pin, volts, amps in records:
        print(f"{pin}: {volts:.4g} V, {amps * 1e6:.4g} uA, {volts * amps * 1e6:.4g} uW")
    figure("analog_power_uw", measure.average_power_uw(records))


COMMANDS = {
    "codes": post_codes,
    "ripple": post_ripple,
    "weights": post_weights,
    "power": post_power,
}


def main(argv):
    if len(argv) != 2 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m okeweave.post {{{','.join(COMMANDS)}}} FILE", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](argv[1])
    except (PostError, CaseError, VcdError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
