"""Okeweave bit-loop measures."""

import sys
from pathlib import Path

import numpy as np

from okeweave.ideal import LSB

# the loop bench's two samples and their signs, as in benches/loop.sp
HALVES = (1.1, -1.2)
MSB_UNITS = 64
GRID = 1e-12

REQUEST_EARLY = "loop_request_early.txt"
REQUEST_LATE = "loop_request_late.txt"
COLUMNS = (["vdda", "xcore.tcp", "xcore.tcn", "xcore.oa", "xcore.ob", "xcore.cmpclk",
            "xcore.upg0", "xcore.dng0", "release"]
           + [f"arm{i}" for i in range(8)] + [f"dec{i}" for i in range(8)])


class LoopError(ValueError):
    pass


def read_trace(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise LoopError(f"{path}: first line is not a header that starts with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise LoopError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise LoopError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two time points")
    data = np.array(rows)
    trace = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in trace]
    if missing:
        raise LoopError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(trace["time"]) <= 0):
        raise LoopError(f"{path}: time does not increase")
    return trace


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def first_after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise LoopError(f"no crossing after {moment * 1e9:.3f} ns")
    return later[0]


def value_at(trace, name, moment):
    return float(np.interp(moment, trace["time"], trace[name]))


def high_time(trace, names, start, stop, level):
    """Time inside [start, stop] during which every named signal is above level."""
    grid = np.arange(start, stop, GRID)
    together = np.ones(grid.size, dtype=bool)
    for name in names:
        together &= np.interp(grid, trace["time"], trace[name]) > level
    return together.sum() * GRID


def firings(trace):
    """One record per comparator clock pulse, with its winning rail."""
    time = trace["time"]
    level = float(np.median(trace["vdda"])) / 2
    rises = crossings(time, trace["xcore.cmpclk"], level)
    falls = crossings(time, trace["xcore.cmpclk"], level, rising=False)
    starts = crossings(time, trace["xcore.cmpclk"], level / 5)
    records = []
    for rise in rises:
        fall = first_after(falls, rise)
        winner = None
        for rail in ("xcore.oa", "xcore.ob"):
            rail_rises = crossings(time, trace[rail], level)
            inside = rail_rises[(rail_rises > rise) & (rail_rises < fall)]
            if inside.size:
                if winner is not None:
                    raise LoopError(f"both rails rose in the comparison at {rise * 1e9:.3f} ns")
                winner = rail
        reset = None
        if winner is not None:
            reset = first_after(crossings(time, trace[winner], level, rising=False), fall - 1e-9)
        # Read TC where the clock starts to rise, before the comparator's own kick reaches it
        start = starts[starts <= rise]
        if start.size == 0:
            raise LoopError(f"no start of the clock edge at {rise * 1e9:.3f} ns")
        difference = (value_at(trace, "xcore.tcn", start[-1])
                      - value_at(trace, "xcore.tcp", start[-1]))
        records.append({"fire": rise, "clock_fall": fall, "winner": winner, "reset": reset,
                        "difference": difference})
    return records, level


def conversion_code(trace, records, level):
    """Code that the controller reads from dec just before release rises."""
    releases = crossings(trace["time"], trace["release"], level)
    moment = first_after(releases, records[7]["clock_fall"]) - 0.2e-9
    code = 0
    for bit in range(8):
        if value_at(trace, f"dec{bit}", moment) > level:
            code |= 1 << bit
    return code


def code_error_lsb(code):
    y = sum(HALVES) / len(HALVES)
    return abs((code - 127.5) * LSB - y) / LSB


def loop_timing(trace, records, level):
    """Smallest overlap of winning rail, arm and clock, and smallest gap from rail reset to the next arm."""
    overlaps, gaps = [], []
    for index, record in enumerate(records[:8]):
        latch = 7 - index
        if record["winner"] is None:
            raise LoopError(f"comparison for latch {latch} did not decide")
        overlaps.append(high_time(trace, [record["winner"], f"arm{latch}", "xcore.cmpclk"],
                                  record["fire"] - 1e-9, record["fire"] + 6.25e-9, level))
        if latch > 0:
            arm_next = first_after(crossings(trace["time"], trace[f"arm{latch - 1}"], level),
                                   record["fire"] - 6.25e-9)
            gaps.append(arm_next - record["reset"])
    return overlaps, gaps


def settling_errors(records):
    """Settling error in LSB at each firing, against the same sample converted again with slow bits.

    The top plates lose a little charge in one conversion, which stays in the figure. A firing
    counts only while every decision before it matches the reference, because the DAC paths
    part after the first that does not.
    """
    fast, slow = records[:8], records[8:16]
    if len(slow) != 8:
        raise LoopError(f"{len(slow)} firings in the reference conversion, 8 expected")
    lsb = abs(slow[1]["difference"] - slow[0]["difference"]) / MSB_UNITS
    if lsb <= 0:
        raise LoopError("no MSB step in the reference conversion")
    errors = [abs(fast[0]["difference"] - slow[0]["difference"]) / lsb]
    for index in range(1, 8):
        if fast[index - 1]["winner"] != slow[index - 1]["winner"]:
            break
        errors.append(abs(fast[index]["difference"] - slow[index]["difference"]) / lsb)
    return errors, lsb


def undecided_default(trace, records, level):
    """1 when latch 1, whose request never came, ends in dn once arm0 rises."""
    arm0_rises = crossings(trace["time"], trace["arm0"], level)
    second = arm0_rises[arm0_rises > records[7]["clock_fall"]]
    if second.size == 0:
        raise LoopError("no pointer in the second conversion")
    releases = crossings(trace["time"], trace["release"], level)
    moment = first_after(releases, second[0]) - 0.2e-9
    dn = value_at(trace, "xcore.dng0", moment) > level
    up = value_at(trace, "xcore.upg0", moment) > level
    decided = value_at(trace, "dec1", moment) > level
    return int(dn and not up and not decided)


def report(folder):
    folder = Path(folder)
    early = read_trace(folder / REQUEST_EARLY)
    late = read_trace(folder / REQUEST_LATE)
    early_records, level = firings(early)
    late_records, _ = firings(late)
    if len(early_records) != 16 or len(late_records) != 15:
        raise LoopError(f"{len(early_records)} and {len(late_records)} firings, 16 and 15 expected")

    overlaps, gaps, codes = [], [], []
    for name, trace, records in (("request_early", early, early_records),
                                 ("request_late", late, late_records)):
        run_overlaps, run_gaps = loop_timing(trace, records, level)
        code = conversion_code(trace, records, level)
        print(f"{name}: code {code}, error {code_error_lsb(code):.3f} LSB, "
              f"overlap {min(run_overlaps) * 1e9:.3f} ns, reset to arm {min(run_gaps) * 1e9:.3f} ns")
        overlaps += run_overlaps
        gaps += run_gaps
        codes.append(code)
    print(f"opposed_code_error_lsb = {max(code_error_lsb(code) for code in codes):.6g}")
    print(f"rail_overlap_ns = {min(overlaps) * 1e9:.6g}")
    print(f"reset_to_arm_ns = {min(gaps) * 1e9:.6g}")
    print(f"undecided_dn = {undecided_default(late, late_records, level)}", flush=True)

    # Settle last, because a conversion that went wrong has no reference to settle against
    errors, lsb = settling_errors(early_records)
    print(f"request_early: MSB step {lsb * 1e3:.3f} mV per LSB at the comparator")
    print(f"{'firing':>6} {'rail':>4} {'reference':>9} {'settling/LSB':>13}")
    for index, error in enumerate(errors):
        rail = (early_records[index]["winner"] or "none").split(".")[-1]
        reference = (early_records[index + 8]["winner"] or "none").split(".")[-1]
        print(f"{index:>6} {rail:>4} {reference:>9} {error:>13.4f}")
    if len(errors) < 8:
        print(f"request_early: firing {len(errors) - 1} decided against the settled reference, "
              "so the later firings have no reference")
    print(f"settle_error_lsb = {max(errors):.6g}")


def main(argv):
    if len(argv) != 1:
        print("usage: python -m okeweave.loop RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        report(argv[0])
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
