"""Okeweave block benches for the model"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from okeweave import model, trim, trim_bench

ROOT = Path(__file__).resolve().parent.parent
CDAC = ROOT / "spice" / "cdac.sp"
SWITCH_DRIVER = ROOT / "spice" / "switch_driver.sp"
CORE = ROOT / "spice" / "okeweave_core.sp"
COUPLING = ROOT / "scripts" / "coupling_bound.py"

VCM = 0.6
VREF = 1.2
CENTRE = 0.6

SUBSETS = "abcd"
NODE_SIZES = ("16", "8", "4", "2", "1")
BOTTOM_NODES = tuple(
    [f"b{side}{subset}{size}" for subset in SUBSETS for size in NODE_SIZES] + [f"b{side}dx"]
    for side in "pn")
BOTTOM_NODES = BOTTOM_NODES[0] + BOTTOM_NODES[1]

PARAMETERS = model.PARAMETERS

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_TCTRL")
OFFSET_MODES = ("nominal", "worst")

# tracking bench: input levels and timing (s)
TRACK_LEVELS = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2)
TRACK_STEP = 0.05
EDGE = 100e-12
T_INPUT = 1e-9
T_TRACKED = 30.9e-9
T_TOP = 31e-9
T_SAMPLE = 34e-9
T_CM = 37e-9
T_HELD = 43.9e-9
T_CM_OFF = 44e-9
T_REFERENCE = 45e-9
T_END = 52e-9

# settling bench: cycle 0 at T_TOP_PIN, latch 7 decides on the request of cycle
# 1 and steps group 6, and the request of cycle 2 at T_NEXT fires the next comparison
T_BIT = 6.25e-9
T_TOP_PIN = 3e-9
T_UP6 = T_TOP_PIN + T_BIT
T_NEXT = T_TOP_PIN + 2 * T_BIT
T_SETTLED = T_NEXT + 12e-9
SETTLE_INPUT = 0.3

# comparator timing bench: one comparison a cycle at each residue (V)
RESIDUES = (10e-3, -10e-3, 3e-3, -3e-3, 1e-3, -1e-3, 0.3e-3, -0.3e-3)
T_FIRST_REQUEST = 5e-9
ARRAY_UNITS = 128
LATCHES = 8
RAIL_LOAD = 20e-15

# comparator memory: the forcing frames' levels and the bisection's resolution
# The forcing frame leaves a share of its distance from the next level on the floating
# inputs (about 6 % at slow, where the 5 ns refresh is weakest), so it sits close to the
# trip point: 2 mV shifts a trip point by at most about 0.12 mV.
FORCE = 2e-3
MEMORY_SPAN = 2e-3
MEMORY_RESOLUTION = 0.01e-3

# worst offset: supply and temperature ends, mismatch samples
SUPPLY_ENDS = (1.62, 1.98)
TEMPERATURE_ENDS = (0.0, 85.0)
ENDS = tuple((supply, temperature) for temperature in TEMPERATURE_ENDS for supply in SUPPLY_ENDS)
SAMPLES = 16
SAMPLE_WORKERS = 4

CROSS_PAIRS = 4
AC_FREQUENCY = 1e6
BOLTZMANN = 1.380649e-23


class BlockError(RuntimeError):
    pass


def number(value):
    return f"{value:.9g}"


def corner():
    """The corner that the sign-off environment names."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set")
    point = {name[8:].lower(): os.environ[name] for name in ENVIRONMENT}
    for key in ("vdd", "temp", "tctrl"):
        try:
            point[key] = float(point[key])
        except ValueError:
            raise BlockError(f"SIGNOFF_{key.upper()} = {point[key]!r} is not a number") from None
    return point


class Ledger:
    """CPU seconds of the ngspice processes, bench by bench."""

    def __init__(self):
        self.seconds = {}

    def add(self, bench, seconds):
        self.seconds[bench] = self.seconds.get(bench, 0.0) + seconds

    def total(self):
        return sum(self.seconds.values())


def children_cpu():
    used = os.times()
    return used.children_user + used.children_system


def run_deck(deck, bench, ledger):
    """Run one deck in ngspice batch mode in its own folder; returns the log."""
    folder = deck.parent
    log = folder / "ngspice.log"
    start = children_cpu()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    ledger.add(bench, children_cpu() - start)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"error|too small|singular|no such vector|can't find|cannot",
                             line, re.IGNORECASE)]
    if done.returncode != 0 or problems:
        first = problems[0] if problems else f"ngspice exit {done.returncode}"
        raise BlockError(f"{bench} bench failed in {folder}: {first}")
    if "Compatibility modes selected: hs" not in text:
        raise BlockError(f"{bench} bench: ngspice ran without the kit's compatibility mode "
                         "(set ngbehavior=hsa in the .spiceinit that SPICE_USERINIT_DIR names)")
    return text


def printed(text, names, bench):
    """Values that ngspice printed as 'name = value', every name required."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name.lower() not in values:
            raise BlockError(f"{bench} bench printed no {name}")
        try:
            result[name] = float(values[name.lower()])
        except ValueError:
            raise BlockError(f"{bench} bench: {name} = {values[name.lower()]} is not a number") from None
        if not math.isfinite(result[name]):
            raise BlockError(f"{bench} bench: {name} = {values[name.lower()]} is not finite")
    return result


def read_columns(path, count):
    """Columns of a wrdata file written with wr_singlescale."""
    if not path.is_file():
        raise BlockError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if data.shape[1] != count or data.shape[0] < 2:
        raise BlockError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {count} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds values that are not finite")
    return data.T


def at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BlockError(f"no waveform at {time:.4g} s")
    return float(np.interp(time, times, values))


def pwl(points):
    return "pwl(" + " ".join(f"{number(t)} {level}" for t, level in points) + ")"


def step(before, after, time):
    return pwl([(0, before), (time, before), (time + EDGE, after)])


def subckt_text(netlist, name):
    """The lines of one .subckt in a netlist, continuation lines joined."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not inside and len(fields) > 1 and fields[0].lower() == ".subckt" \
                and fields[1].lower() == name:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
            if fields and fields[0].lower() == ".ends":
                return lines
    raise BlockError(f"{netlist} holds no complete .subckt {name}")


def deck_head(title, header, netlist, *includes):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return lines


def rail_loads(clock):
    """The comparator's clock and rails loaded as in okeweave_core.

    The eight decision latches are one instance with m = 8, which is exact because they
    share every input here: arm low and release high, so that none of them sets. The
    core's wire loads are copied."""
    wires = {}
    for line in CORE.read_text().splitlines():
        match = re.match(r"cw(cmpclk|oa|ob)\s+(\S+)\s+VSS\s+(\S+)\s*$", line)
        if match:
            wires[match.group(1)] = match.group(3)
    if sorted(wires) != ["cmpclk", "oa", "ob"]:
        raise BlockError(f"{CORE}: expected wire loads on cmpclk, oa and ob, found {sorted(wires)}")
    return [f"xlatches 0 0 {clock} oa ob vdda up dn dec vdda 0 decision_latch m={LATCHES}",
            f"cw{clock} {clock} 0 {wires['cmpclk']}", f"cwoa oa 0 {wires['oa']}",
            f"cwob ob 0 {wires['ob']}"]


# capacitances


def capacitance_deck(header, netlist):
    lines = deck_head("Okeweave array capacitances", header, netlist)
    lines += ["", "* supplies and references", "vdda vdda 0 {vdd}", "vrefp vrefp 0 1.2",
              "vvcm vcm 0 0.6", "vrefn vrefn 0 0", "",
              "* joined comparator nodes and bottom plates, each on its own source",
              "vtcp tcp 0 dc 0.6 ac 0", "vtcn tcn 0 dc 0.6 ac 0"]
    lines += [f"v{node} {node} 0 dc 0.6 ac 0" for node in BOTTOM_NODES]
    lines += ["", "* top-plate switches and reset open, joins closed a supply above TC",
              "vtopg topg 0 0", "vjoin join 0 {vdd + 0.6}",
              "xarray tcp tcn tpa tpb tpc tpd tna tnb tnc tnd " + " ".join(BOTTOM_NODES)
              + " topg topg topg topg join join topg vcm 0 cdac_array", "",
              "* comparator in reset, trim code 0",
              "xcomparator tcn tcp 0 oa ob 0 0 0 0 0 0 vrefp vcm vrefn vdda 0 comparator",
              f"coa oa 0 {number(RAIL_LOAD)}", f"cob ob 0 {number(RAIL_LOAD)}", "",
              "* TC wiring outside the array"]
    try:
        lines += trim_bench.tc_wiring("tcp", "tcn")
    except trim_bench.BenchError as error:
        raise BlockError(str(error)) from None

    omega = f"(2 * pi * {number(AC_FREQUENCY)})"
    control = [".control", "set num_threads=1"]
    for node in BOTTOM_NODES:
        side = node[1]
        control += [f"alter @v{node}[acmag] = 1", f"ac lin 1 {number(AC_FREQUENCY)} "
                    f"{number(AC_FREQUENCY)}", f"let c_{node} = imag(i(vtc{side})) / {omega}",
                    f"print c_{node}", f"alter @v{node}[acmag] = 0", "destroy all"]
    for side in "pn":
        control += [f"alter @vtc{side}[acmag] = 1", f"ac lin 1 {number(AC_FREQUENCY)} "
                    f"{number(AC_FREQUENCY)}", f"let total_tc{side} = -imag(i(vtc{side})) / {omega}",
                    f"print total_tc{side}", f"alter @vtc{side}[acmag] = 0", "destroy all"]
    return "\n".join(lines + [""] + control + [".endc", ".end", ""])


def capacitances(folder, header, netlist, ledger):
    """Bottom-plate capacitances to the joined node and the rest of each joined node, by AC."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "capacitance.sp"
    deck.write_text(capacitance_deck(header, netlist))
    print(f"capacitances: AC at {AC_FREQUENCY:g} Hz in {folder}", flush=True)
    text = run_deck(deck, "capacitance", ledger)
    names = [f"c_{node}" for node in BOTTOM_NODES] + ["total_tcp", "total_tcn"]
    values = printed(text, names, "capacitance")
    result = {}
    for node in BOTTOM_NODES:
        value = values[f"c_{node}"]
        if value <= 0:
            raise BlockError(f"capacitance bench: {node} reads {value:.4g} F, not positive")
        result[f"c_{node}"] = value
    for side in "pn":
        bottom = sum(result[f"c_{node}"] for node in BOTTOM_NODES if node[1] == side)
        rest = values[f"total_tc{side}"] - bottom
        if rest <= 0:
            raise BlockError(f"capacitance bench: TC{side.upper()} holds "
                             f"{values[f'total_tc{side}']:.4g} F, less than its bottom plates")
        result[f"c_tc{side}"] = rest
        print(f"  side {side.upper()}: bottom plates {bottom * 1e15:.2f} fF, "
              f"rest of TC{side.upper()} {rest * 1e15:.2f} fF", flush=True)
    return result


def cross_coupling(folder, netlist):
    """Cross-slot coupling of one pair of subsets on one side (F).

    The N = 2 bound with the sides' signs covers both sides and the four pairs of an earlier
    and a later subset (A and B sample before C and D), and the model adds c_cross for each
    such pair on each side."""
    folder.mkdir(parents=True, exist_ok=True)
    extraction = folder / "cdac_array.spice"
    extraction.write_text("\n".join(subckt_text(netlist, "cdac_array")) + "\n")
    done = subprocess.run(["python3", str(COUPLING), str(extraction)], capture_output=True,
                          text=True)
    (folder / "coupling.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BlockError(f"{COUPLING.name} failed: {done.stderr.strip()[-300:]}")
    match = re.search(r"with the sides' signs: ([0-9.]+) fF, [0-9.]+ LSB at N = 2", done.stdout)
    if not match:
        raise BlockError(f"{COUPLING.name} printed no bound at N = 2")
    total = float(match.group(1)) * 1e-15
    share = total / (2 * CROSS_PAIRS)
    print(f"cross-slot coupling: {total * 1e15:.2f} fF over both sides and {CROSS_PAIRS} pairs "
          f"at N = 2 ({COUPLING.name}, the hand bound), {share * 1e15:.3f} fF a pair and side",
          flush=True)
    return share


# tracking and pedestal


def track_deck(header, netlist):
    vdd = "{vdd}"
    lines = deck_head("Okeweave tracking and pedestal", header, netlist, CDAC)
    lines += ["", "* supply, and references behind 5 ohm and 200 pF",
              "vdda vdda 0 {vdd}",
              "vvrefp vrefp_src 0 1.2", "rvrefp vrefp_src vrefp 5", "cvrefp vrefp 0 200p",
              "vvcm vcm_src 0 0.6", "rvcm vcm_src vcm 5", "cvcm vcm 0 200p",
              "vvrefn vrefn_src 0 0", "rvrefn vrefn_src vrefn 5", "cvrefn vrefn 0 200p", "",
              "* input step from 50 ohm, set per point",
              f"vip inp_src 0 {step(0.6, 0.6, T_INPUT)}", "rip inp_src inp 50",
              f"vin inn_src 0 {step(0.6, 0.6, T_INPUT)}", "rin inn_src inn 50", "",
              "* switch gates at VDDA: every subset tracks on its straight path, then its top",
              "* plate opens, its sample gate opens, its bottom plates go to VCM and then to a",
              "* reference, which scales the top plate's step",
              "vhigh high 0 {vdd}",
              f"vsg sg 0 {step(vdd, 0, T_SAMPLE)}", f"vsgb sgb 0 {step(0, vdd, T_SAMPLE)}",
              f"vtopg topg 0 {step(vdd, 0, T_TOP)}", f"vcms cms 0 {step(0, vdd, T_CM)}",
              f"vcmg cmg 0 {pwl([(0, 0), (T_CM, 0), (T_CM + EDGE, vdd), (T_CM_OFF, vdd), (T_CM_OFF + EDGE, 0)])}",
              f"vup upg 0 {step(0, 0, T_REFERENCE)}", f"vupb upgb 0 {step(vdd, vdd, T_REFERENCE)}",
              f"vdn dng 0 {step(0, 0, T_REFERENCE)}", f"vdnb dngb 0 {step(vdd, vdd, T_REFERENCE)}",
              ""]
    ports = ["inp", "inn", "tcp", "tcn"]
    ports += ["sg"] * 4 + ["sgb"] * 4 + ["cms"] * 4
    ports += ["high"] * 4 + ["0"] * 4 + ["0"] * 4 + ["high"] * 4
    ports += ["topg"] * 4 + ["0", "0", "high"]
    ports += ["upg"] * 7 + ["upgb"] * 7 + ["dng"] * 7 + ["dngb"] * 7 + ["cmg"] * 7
    ports += ["vrefp", "vcm", "vrefn", "vdda", "0"]
    lines += ["* the whole array, TC held at VCM with the joins open",
              "xcdac " + " ".join(ports) + " cdac", ""]
    return lines


def track_control(points, supply):
    control = [".control", "set num_threads=1", "set wr_singlescale",
               "save v(xcdac.bpa16) v(xcdac.tpa) v(xcdac.bna16) v(xcdac.tna)"]
    for index, (start, level) in enumerate(points):
        up = level > CENTRE
        vdd = number(supply)
        control += [f"alter @vip[pwl] = [ 0 {number(start)} {number(T_INPUT)} {number(start)} "
                    f"{number(T_INPUT + EDGE)} {number(level)} ]",
                    f"alter @vin[pwl] = [ 0 {number(VREF - start)} {number(T_INPUT)} "
                    f"{number(VREF - start)} {number(T_INPUT + EDGE)} {number(VREF - level)} ]"]
        for name, active, rest in (("vup", up, 0), ("vdn", not up, 0)):
            control.append(f"alter @{name}[pwl] = [ 0 0 {number(T_REFERENCE)} 0 "
                           f"{number(T_REFERENCE + EDGE)} {vdd if active else 0} ]")
            control.append(f"alter @{name}b[pwl] = [ 0 {vdd} {number(T_REFERENCE)} {vdd} "
                           f"{number(T_REFERENCE + EDGE)} {0 if active else vdd} ]")
        control += [f"tran 10p {number(T_END)} 0 50p",
                    f"wrdata track{index}.txt v(xcdac.bpa16) v(xcdac.tpa) v(xcdac.bna16) "
                    "v(xcdac.tna)", "destroy all"]
    return control + [".endc", ".end", ""]


def track_points_of(levels=TRACK_LEVELS):
    """(start, level) of each run: a small step toward the level from the centre's side."""
    return [(level + (TRACK_STEP if level < CENTRE else -TRACK_STEP), level) for level in levels]


def source_wave(times, start, level):
    return np.interp(times, [0, T_INPUT, T_INPUT + EDGE, T_END + 1], [start, start, level, level])


def side_point(times, bottom, top, start, level):
    """Tracking constant and pedestal of one side from its bottom and top plate waveforms."""
    sampled = bottom - top
    final = at(times, sampled, T_TRACKED)
    window = (times >= 0.5e-9) & (times <= T_TRACKED)
    error = (source_wave(times, start, level) - level) - (sampled - final)
    tau = float(np.trapezoid(error[window], times[window])) / (level - start)

    top_tracked = at(times, top, T_TRACKED)
    bottom_held, top_held = at(times, bottom, T_HELD), at(times, top, T_HELD)
    bottom_stepped, top_stepped = at(times, bottom, T_END), at(times, top, T_END)
    if abs(bottom_stepped - bottom_held) < 0.3:
        raise BlockError(f"tracking bench: the bottom plate stepped by only "
                         f"{bottom_stepped - bottom_held:.3f} V")
    gain = (top_stepped - top_held) / (bottom_stepped - bottom_held)
    if not 0.5 < gain < 1.0:
        raise BlockError(f"tracking bench: top plate follows its bottom plates by {gain:.3f}")
    stored = bottom_held - (top_held - top_tracked) / gain
    return tau, stored - level


def track(folder, header, netlist, supply, ledger, levels=TRACK_LEVELS):
    """Bench points (side, input level, tau, pedestal) of subset A's two sides."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "track.sp"
    points = track_points_of(levels)
    deck.write_text("\n".join(track_deck(header, netlist) + track_control(points, supply)))
    print(f"tracking: {len(points)} input levels from {levels[0]} to {levels[-1]} V in {folder}",
          flush=True)
    run_deck(deck, "track", ledger)
    rows = []
    for index, (start, level) in enumerate(points):
        times, bottom_p, top_p, bottom_n, top_n = read_columns(folder / f"track{index}.txt", 5)
        if times[-1] < T_END * (1 - 1e-6):
            raise BlockError(f"tracking bench: run {index} ended at {times[-1]:.4g} s")
        for side, bottom, top, begin, end in (("p", bottom_p, top_p, start, level),
                                              ("n", bottom_n, top_n, VREF - start, VREF - level)):
            tau, pedestal = side_point(times, bottom, top, begin, end)
            rows.append((side, end, tau, pedestal))
            print(f"  {side.upper()} at {end:.3f} V: tau {tau * 1e9:.4f} ns, "
                  f"pedestal {pedestal * 1e3:+.4f} mV", flush=True)
    return rows


def fit_quadratic(levels, values):
    """Coefficients (c0, c1, c2) of c0 + c1 (v - 0.6) + c2 (v - 0.6)^2, least squares."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size < 3 or levels.size != values.size:
        raise BlockError(f"a quadratic fit needs at least three points, got {levels.size}")
    if np.unique(levels).size < 3:
        raise BlockError("a quadratic fit needs at least three distinct input levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise BlockError("bench points are not finite")
    c2, c1, c0 = np.polyfit(levels - CENTRE, values, 2)
    return float(c0), float(c1), float(c2)


def quadratic(coefficients, level):
    c0, c1, c2 = coefficients
    return c0 + c1 * (level - CENTRE) + c2 * (level - CENTRE) ** 2


def track_parameters(rows, levels=TRACK_LEVELS):
    """The tracking table through the bench's own points and the fitted pedestal."""
    if len(levels) != model.TRACK_LEVELS:
        raise BlockError(f"the model's table holds {model.TRACK_LEVELS} levels, the bench ran {len(levels)}")
    params = {}
    for index, level in enumerate(levels):
        params[f"track_level{index}"] = level
        for side in "pn":
            found = [row[2] for row in rows if row[0] == side and abs(row[1] - level) < 1e-6]
            if len(found) != 1:
                raise BlockError(f"tracking bench: {len(found)} points for side {side.upper()} "
                                 f"at {level} V, expected 1")
            if not found[0] > 0:
                raise BlockError(f"tracking bench: side {side.upper()} at {level} V has a tracking "
                                 f"constant of {found[0]:.4g} s")
            params[f"track_tau_{side}{index}"] = found[0]
    pedestal = fit_quadratic([row[1] for row in rows], [row[3] for row in rows])
    params.update({"pedestal0": pedestal[0], "pedestal1": pedestal[1], "pedestal2": pedestal[2]})
    return params


def write_track_table(path, rows, title):
    lines = [f"# {title}", "side,level_v,tau_s,pedestal_v"]
    lines += [f"{side},{level:.4f},{tau:.6e},{pedestal:.6e}" for side, level, tau, pedestal in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_track_table(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such table")
    rows, header = [], None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            if fields != ["side", "level_v", "tau_s", "pedestal_v"]:
                raise BlockError(f"{path}:{line_number}: unexpected header {text}")
            header = fields
            continue
        if len(fields) != 4 or fields[0] not in ("p", "n"):
            raise BlockError(f"{path}:{line_number}: malformed row {text}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BlockError(f"{path}:{line_number}: {text} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{path}:{line_number}: {text} is not finite")
        rows.append((fields[0], *values))
    if not rows:
        raise BlockError(f"{path}: no rows")
    return rows


# comparator noise


def input_stage(netlist):
    """Lines of the comparator's input pair and tail device, and the pair's instance names."""
    lines = subckt_text(netlist, "comparator")
    ports = [port.lower() for port in lines[0].split()[2:]]
    if ports[:2] != ["inp", "inm"]:
        raise BlockError(f"comparator ports begin {ports[:2]}, expected INP INM")
    devices = [line.split() for line in lines[1:] if line[:1].lower() in "xm"]
    pair = [fields for fields in devices if len(fields) > 5 and fields[2].lower() in ("inp", "inm")]
    if len(pair) != 2:
        raise BlockError(f"the comparator has {len(pair)} devices on its inputs, expected 2")
    tail_node = pair[0][3].lower()
    if pair[1][3].lower() != tail_node:
        raise BlockError("the comparator's input devices share no source node")
    tails = [fields for fields in devices
             if fields not in pair and tail_node in (fields[1].lower(), fields[3].lower())]
    if len(tails) != 1:
        raise BlockError(f"{len(tails)} devices feed the input pair's source node, expected 1")
    tail = tails[0]
    stage = []
    for fields, drain in ((pair[0], "hold_a" if pair[0][2].lower() == "inp" else "hold_b"),
                          (pair[1], "hold_a" if pair[1][2].lower() == "inp" else "hold_b")):
        stage.append(" ".join([fields[0], drain, fields[2].lower(), "tail", "vdda"] + fields[5:]))
    on = "0" if "pfet" in " ".join(tail).lower() else "vdda"
    stage.append(" ".join([tail[0], "tail", on, "vdda", "vdda"] + tail[5:]))
    return stage, [fields[0].lower() for fields in pair]


def window_deck(header, netlist):
    lines = deck_head("Okeweave comparator integration window", header, netlist)
    lines += ["vdda vdda 0 {vdd}", "vrefp vrefp 0 1.2", "vvcm vcm 0 0.6", "vrefn vrefn 0 0",
              "* balanced inputs, 0.1 mV apart so that the latch resolves",
              "vpos pos 0 0.6", "vneg neg 0 0.5999",
              "vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)", "rclk clk_src clk 50",
              "xdut pos neg clk oa ob 0 0 0 0 0 0 vrefp vcm vrefn vdda 0 comparator",
              f"coa oa 0 {number(RAIL_LOAD)}", f"cob ob 0 {number(RAIL_LOAD)}",
              ".control", "set num_threads=1", "set wr_singlescale",
              "tran 2p 4n 0 5p",
              "wrdata window.txt v(clk) v(xdut.xa) v(xdut.xb) v(xdut.latch_m) v(xdut.latch_p)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def integration_window(times, clock, drain_a, drain_b, latch_a, latch_b, supply):
    """Start and end of the input pair's integration, and the mean drain voltage over it.

    It starts when the pair's drains leave their reset and ends when the latch nodes start
    to rise, where the latch takes over."""
    rising = np.nonzero((clock[:-1] < supply / 2) & (clock[1:] >= supply / 2))[0]
    if rising.size == 0:
        raise BlockError("integration window: the clock never rises")
    edge = times[rising[0]]
    drains = (drain_a + drain_b) / 2
    outputs = (latch_a + latch_b) / 2
    after = times > edge
    started = np.nonzero(after & (drains > 0.05))[0]
    if started.size == 0:
        raise BlockError("integration window: the input pair's drains never leave reset")
    begin = times[started[0]]
    ended = np.nonzero((times > begin) & (outputs > 0.1))[0]
    if ended.size == 0:
        raise BlockError("integration window: the latch nodes never rise")
    end = times[ended[0]]
    inside = (times >= begin) & (times <= end)
    hold = float(np.trapezoid(drains[inside], times[inside]) / (end - begin))
    return begin, end, hold


def noise_deck(header, netlist, stage, hold):
    lines = ["Okeweave comparator input stage noise", f".include {header}", f".include {netlist}",
             "vdda vdda 0 {vdd}", "vcm cm 0 0.6",
             "* differential input source, split about the common mode",
             "vd d 0 dc 0 ac 1", "einp inp cm d 0 0.5", "einm inm cm d 0 -0.5",
             "* drains held at their mean voltage over the integration window",
             f"vhold hold 0 {number(hold)}", "vha hold hold_a 0", "vhb hold hold_b 0",
             "hout_a out_a 0 vha 1k", "hout_b out_b 0 vhb 1k", ""]
    lines += stage
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "noise v(out_a, out_b) vd dec 40 1e3 1e12 1",
              "setplot noise1", "wrdata spectrum.txt inoise_spectrum",
              "setplot noise2", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_header(header, folder):
    """The header with KLU taken out of its options, because KLU breaks .noise."""
    lines = []
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".option"):
            line = " ".join(word for word in line.split() if word.lower() != "klu")
        lines.append(line)
    path = folder / "header_noise.spice"
    path.write_text("\n".join(lines) + "\n")
    if re.search(r"\bklu\b", path.read_text(), re.IGNORECASE):
        raise BlockError(f"{path} still selects KLU")
    return path


def noise(folder, header, netlist, supply, ledger):
    """Input-referred rms noise of the comparator's input stage over its integration window."""
    window_folder = folder / "window"
    window_folder.mkdir(parents=True, exist_ok=True)
    deck = window_folder / "window.sp"
    deck.write_text(window_deck(header, netlist))
    run_deck(deck, "noise window", ledger)
    times, clock, drain_a, drain_b, latch_a, latch_b = read_columns(window_folder / "window.txt", 6)
    begin, end, hold = integration_window(times, clock, drain_a, drain_b, latch_a, latch_b, supply)
    window = end - begin
    print(f"noise: integration from {begin * 1e9:.3f} to {end * 1e9:.3f} ns "
          f"({window * 1e12:.0f} ps), drains at {hold:.3f} V on average", flush=True)

    stage, pair = input_stage(netlist)
    noise_folder = folder / "noise"
    noise_folder.mkdir(parents=True, exist_ok=True)
    deck = noise_folder / "noise.sp"
    deck.write_text(noise_deck(noise_header(header, noise_folder), netlist, stage, hold))
    text = run_deck(deck, "noise", ledger)
    if "Using KLU" in text:
        raise BlockError("the noise bench ran with KLU")
    frequency, density = read_columns(noise_folder / "spectrum.txt", 2)
    totals = {}
    for match in re.finditer(r"^\s*onoise_total(\.\S+)?\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        totals[match.group(1) or ""] = float(match.group(2))
    return noise_figure(frequency, density, totals, pair, window)


def noise_figure(frequency, density, totals, pair, window):
    """Checks each device's noise, then integrates the input-referred density.

    The pair integrates its current onto its drains for the window T, which weights the
    noise by sinc^2(pi f T): a white density S gives S / (2 T)."""
    if "" not in totals:
        raise BlockError("the noise bench printed no onoise_total")
    bad = [name for name, value in totals.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise BlockError(f"negative or undefined noise from {', '.join(sorted(bad))}")
    # ngspice prints each total as an rms voltage, so shares are taken on their squares
    devices = {}
    for name, value in totals.items():
        parts = name.strip(".").split(".")
        if len(parts) == 3 and parts[0] == "m":
            devices[parts[1]] = value ** 2
    total = totals[""] ** 2
    for device in pair:
        if devices.get(device, 0.0) <= 0:
            raise BlockError(f"input device {device} makes no noise")
    share = sum(devices[device] for device in pair) / total
    if share < 0.5:
        raise BlockError(f"the input pair makes only {share:.0%} of the stage's noise")
    print("  output noise by device: " + ", ".join(
        f"{device} {value / total * 100:.1f} %" for device, value in sorted(devices.items())),
        flush=True)
    weight = np.sinc(frequency * window) ** 2
    variance = float(np.trapezoid(density ** 2 * weight, frequency))
    white = float(density[np.argmin(np.abs(frequency - 1e9))])
    print(f"  input-referred density {white * 1e9:.2f} nV/rtHz at 1 GHz; "
          f"estimate {math.sqrt(variance) * 1e3:.4f} mV rms over the window", flush=True)
    return math.sqrt(variance)


# settling


def core_ports(path=CORE):
    """Port names of okeweave_core, in order."""
    return [name.upper() for name in subckt_text(path, "okeweave_core")[0].split()[2:]]


def core_net(port):
    """Bench net of each core port in the settling bench."""
    fixed = {"INP": "inp", "INN": "inn", "VREFP": "vrefp", "VCM": "vcm", "VREFN": "vrefn",
             "JOIN": "join", "TC_RESET": "tc_reset", "TRIM_STEP": "0", "CMP_REQ": "cmp_req",
             "RELEASE": "release", "VDDA": "vdda", "VSS": "0"}
    if port in fixed:
        return fixed[port]
    match = re.fullmatch(r"(TOP|SAMPLE|SIGN|ARM|DEC|T)(\d)", port)
    if not match:
        raise BlockError(f"okeweave_core has a port {port} that the settling bench does not drive")
    group, index = match.groups()
    if group == "SIGN":
        return "high"
    if group == "T":
        return "0"
    return f"{group.lower()}{index}"


def settle_deck(header, netlist):
    vddd = "{vddd}"
    half = T_BIT / 2
    lines = deck_head("Okeweave largest DAC step at the next request", header, netlist, CDAC,
                      SWITCH_DRIVER, CORE)
    lines += ["", "* analog rail behind 1 ohm and 1 nF, references behind 5 ohm and 200 pF",
              "vvdda vdda_src 0 {vdd}", "rvdda vdda_src vdda 1", "cvdda vdda 0 1n",
              "vvrefp vrefp_src 0 1.2", "rvrefp vrefp_src vrefp 5", "cvrefp vrefp 0 200p",
              "vvcm vcm_src 0 0.6", "rvcm vcm_src vcm 5", "cvcm vcm 0 200p",
              "vvrefn vrefn_src 0 0", "rvrefn vrefn_src vrefn 5", "cvrefn vrefn 0 200p",
              "", f"* input of {SETTLE_INPUT} V from 50 ohm, so that latch 7 decides at once",
              f"vinp inp_src 0 {number(CENTRE + SETTLE_INPUT / 2)}", "rinp inp_src inp 50",
              f"vinn inn_src 0 {number(CENTRE - SETTLE_INPUT / 2)}", "rinn inn_src inn 50", "",
              "* controller levels with 100 ps edges from 100 ohm: sampling instant, join and",
              "* release at cycle 0 falling, arm7 and the first request at cycle 1, the next",
              "* request at cycle 2",
              f"vtop top_src 0 {step(vddd, 0, T_TOP_PIN)}",
              f"vreset tc_reset_src 0 {step(vddd, 0, T_TOP_PIN)}",
              f"vsample sample_src 0 {step(vddd, 0, T_TOP_PIN + half)}",
              f"vjoin join_src 0 {step(0, vddd, T_TOP_PIN + half)}",
              f"vrelease release_src 0 {step(vddd, 0, T_TOP_PIN + half)}",
              f"varm7 arm7_src 0 {pwl([(0, 0), (T_UP6, 0), (T_UP6 + EDGE, vddd), (T_NEXT, vddd), (T_NEXT + EDGE, 0)])}",
              "",
              "* Keep arm6 low, so that no latch takes the next comparison and no group steps after",
              "* it. The comparator's kick on TC is gone once it resets, well before the settled",
              "* value is read."]
    request_points = [(0, 0)]
    for start in (T_UP6, T_NEXT):
        request_points += [(start, 0), (start + EDGE, vddd), (start + half, vddd), (start + half + EDGE, 0)]
    lines += [f"vrequest cmp_req_src 0 {pwl(request_points)}", "vhigh high 0 {vddd}", ""]

    ports = core_ports()
    sources = {"top": "top_src", "sample": "sample_src", "join": "join_src", "tc_reset": "tc_reset_src",
               "release": "release_src", "cmp_req": "cmp_req_src", "arm7": "arm7_src"}
    nets = [core_net(port) for port in ports]
    for net in nets:
        stem = re.sub(r"\d$", "", net)
        if net in sources or stem in ("top", "sample"):
            lines.append(f"r{net} {sources.get(net, sources.get(stem))} {net} 100")
        elif stem == "arm":
            lines.append(f"r{net} 0 {net} 100")
        elif stem == "dec":
            lines.append(f"c{net} {net} 0 10f")
    lines += ["", "* the analog core, trim code 0", "xcore " + " ".join(nets) + " okeweave_core", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save v(xcore.tcp) v(xcore.tcn) v(xcore.cmpclk) v(xcore.topg0)",
              f"tran 5p {number(T_SETTLED)} 0 20p",
              "wrdata settle.txt v(xcore.tcp) v(xcore.tcn) v(xcore.cmpclk) v(xcore.topg0)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def settle(folder, header, netlist, supply, ledger):
    """Share of the group 6 step still unsettled when the next comparison fires."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "settle.sp"
    deck.write_text(settle_deck(header, netlist))
    run_deck(deck, "settle", ledger)
    wave = read_columns(folder / "settle.txt", 5)
    sampling_delay(wave, supply)
    return settle_figure(wave[:4], supply)


def sampling_delay(wave, supply):
    """Delay from the TOP pin's edge to the top-plate switch gate's midpoint (printed only)."""
    times, gate = wave[0], wave[4]
    falling = np.nonzero((gate[:-1] >= supply / 2) & (gate[1:] < supply / 2))[0]
    if falling.size == 0:
        raise BlockError("settling bench: the top-plate gate never falls")
    delay = times[falling[0]] - (T_TOP_PIN + EDGE / 2)
    print(f"sampling: the top-plate gate falls {delay * 1e9:.3f} ns after the TOP pin "
          "(not a model parameter)", flush=True)
    return delay


def rising_edges(times, wave, level, after=0.0):
    """Times at which a waveform rises through a level after a given time, interpolated."""
    index = np.nonzero((times[:-1] > after) & (wave[:-1] < level) & (wave[1:] >= level))[0]
    return [float(times[i] + (level - wave[i]) * (times[i + 1] - times[i]) / (wave[i + 1] - wave[i]))
            for i in index]


def settle_figure(wave, supply):
    times, positive, negative, clock = wave
    fired = rising_edges(times, clock, supply / 2, T_NEXT)
    if not fired:
        raise BlockError("settling bench: the next comparison never fired")
    fired = fired[0]
    difference = positive - negative
    before = at(times, difference, T_UP6)
    final = at(times, difference, T_SETTLED)
    moved = final - before
    if abs(moved) < 0.1:
        raise BlockError(f"settling bench: group 6 moved TC by only {moved * 1e3:.1f} mV")
    residue = (final - at(times, difference, fired)) / moved
    print(f"settling: next comparison fires {(fired - T_NEXT) * 1e9:.3f} ns after its request; step "
          f"{moved * 1e3:.1f} mV, residue {residue * 100:.4f} % of it", flush=True)
    return residue


# request chain and decision time


def timing_deck(header, netlist):
    period = T_BIT
    half = period / 2
    request, inputs = [(0, 0)], [(0, 0.0)]
    for index, residue in enumerate(RESIDUES):
        start = T_FIRST_REQUEST + index * period
        request += [(start, 0), (start + EDGE, "{vdd}"), (start + half, "{vdd}"), (start + half + EDGE, 0)]
        inputs += [(start - half, inputs[-1][1]), (start - half + EDGE, residue)]
    stop = T_FIRST_REQUEST + len(RESIDUES) * period
    lines = deck_head("Okeweave request chain and decision time", header, netlist)
    lines += ["", "* supply and references behind their source impedance",
              "vvdda vdda_src 0 {vdd}", "rvdda vdda_src vdda 1", "cvdda vdda 0 1n",
              "vvrefp vrefp_src 0 1.2", "rvrefp vrefp_src vrefp 5", "cvrefp vrefp 0 200p",
              "vvcm vcm_src 0 0.6", "rvcm vcm_src vcm 5", "cvcm vcm 0 200p",
              "vvrefn vrefn_src 0 0", "rvrefn vrefn_src vrefn 5", "cvrefn vrefn 0 200p", "",
              "* request with 100 ps edges from 100 ohm, one a cycle",
              f"vreq req_src 0 {pwl(request)}", "rreq req_src req 100", "",
              "* residue set half a cycle before each request, from 300 ohm onto the array",
              f"vres residue 0 {pwl(inputs)}",
              "binp inp_src 0 v='0.6 + v(residue) / 2'", "binm inm_src 0 v='0.6 - v(residue) / 2'",
              "rinp inp_src inp 300", "rinm inm_src inm 300",
              f"xarp inp vcm sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF={ARRAY_UNITS} m={ARRAY_UNITS}",
              f"xarm inm vcm sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF={ARRAY_UNITS} m={ARRAY_UNITS}", "",
              "* request chain into the comparator, trim code 0, clock and rails loaded as in the core",
              "xchain req cmpclk vdda 0 request_chain",
              "xcomparator inp inm cmpclk oa ob 0 0 0 0 0 0 vrefp vcm vrefn vdda 0 comparator",
              *rail_loads("cmpclk"), "",
              ".control", "set num_threads=1", "set wr_singlescale", "save v(req) v(cmpclk) v(oa) v(ob)",
              f"tran 5p {number(stop)} 0 10p", "wrdata timing.txt v(req) v(cmpclk) v(oa) v(ob)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def timing_figures(times, request, clock, rail_a, rail_b, supply, residues=RESIDUES):
    """Request chain delay, and the decision time at 1 mV with its slope per e-fold of residue."""
    level = supply / 2
    delays, points = [], []
    for index, residue in enumerate(residues):
        start = T_FIRST_REQUEST + index * T_BIT
        window_end = start + T_BIT
        sent = [t for t in rising_edges(times, request, level, start - EDGE) if t < window_end]
        fired = [t for t in rising_edges(times, clock, level, start - EDGE) if t < window_end]
        if not sent or not fired:
            raise BlockError(f"timing bench: comparison {index} has no request or no clock edge")
        delays.append(fired[0] - sent[0])
        winner, loser = (rail_a, rail_b) if residue > 0 else (rail_b, rail_a)
        won = [t for t in rising_edges(times, winner, level, fired[0]) if t < window_end]
        lost = [t for t in rising_edges(times, loser, level, fired[0]) if t < window_end]
        if not won or (lost and lost[0] < won[0]):
            raise BlockError(f"timing bench: the comparison of {residue * 1e3:+.2f} mV did not decide "
                             "on its own rail")
        points.append((abs(residue), won[0] - fired[0]))
        print(f"  {residue * 1e3:+.2f} mV: request {delays[-1] * 1e9:.3f} ns, decision "
              f"{points[-1][1] * 1e9:.3f} ns", flush=True)
    sizes = np.log(1e-3 / np.array([size for size, _ in points]))
    waits = np.array([wait for _, wait in points])
    if np.unique(sizes).size < 2:
        raise BlockError("timing bench: a decision-time fit needs two residue sizes")
    slope, at_1mv = np.polyfit(sizes, waits, 1)
    if slope < 0:
        raise BlockError(f"timing bench: the decision time falls with smaller residues ({slope * 1e9:.3f} ns)")
    return float(np.mean(delays)), float(at_1mv), float(slope)


def comparator_timing(folder, header, netlist, supply, ledger):
    """Request chain delay and decision time against residue at the corner."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "timing.sp"
    deck.write_text(timing_deck(header, netlist))
    print(f"comparator timing: {len(RESIDUES)} comparisons in {folder}", flush=True)
    run_deck(deck, "timing", ledger)
    times, request, clock, rail_a, rail_b = read_columns(folder / "timing.txt", 5)
    delay, at_1mv, slope = timing_figures(times, request, clock, rail_a, rail_b, supply)
    print(f"comparator timing: request chain {delay * 1e9:.3f} ns, decision {at_1mv * 1e9:.3f} ns at "
          f"1 mV and {slope * 1e9:.3f} ns per e-fold", flush=True)
    return {"request_delay": delay, "decision_time": at_1mv, "decision_slope": slope}


# comparator offset and memory


def trip_after(comparator, previous_level, expected, centre=0.0):
    """Trip point at code 0 when the frame before decided `expected`, by bisection about centre."""
    def decide(level):
        first, second = comparator.decide_after(0, previous_level, level)
        if first != expected:
            raise BlockError(f"the forcing frame at {previous_level * 1e3:+.1f} mV decided {first}")
        return second

    low, high = centre - MEMORY_SPAN, centre + MEMORY_SPAN
    if decide(low) or not decide(high):
        raise BlockError(f"the trip point after a decision of {expected} lies outside "
                         f"{low * 1e3:+.1f} to {high * 1e3:+.1f} mV")
    while high - low > MEMORY_RESOLUTION:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def nominal_offset(folder, header, netlist, point, ledger):
    """Trip point by a ramp, and after a decision of 1 and of 0, trim code 0."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trim.sp"
    trim_bench.write_deck(deck, header, netlist)
    print(f"offset: code 0 at {point['vdd']} V, {point['temp']:g} C in {folder}", flush=True)
    start = children_cpu()
    with open(folder / "ngspice.log", "w") as log:
        session = trim_bench.Session(deck, folder, log)
        try:
            comparator = trim_bench.Comparator(session, folder)
            comparator.set_point(point["vdd"], point["temp"])
            ramp = comparator.trip(0, -2e-3, 2e-3)
            after_high = trip_after(comparator, ramp.volts + FORCE, 1, ramp.volts)
            after_low = trip_after(comparator, ramp.volts - FORCE, 0, ramp.volts)
        finally:
            session.close()
    ledger.add("offset", children_cpu() - start)
    offset = (after_high + after_low) / 2
    memory = (after_high - after_low) / 2
    print(f"  ramp trip {ramp.volts * 1e3:+.4f} mV; after 1 {after_high * 1e3:+.4f} mV, "
          f"after 0 {after_low * 1e3:+.4f} mV", flush=True)
    return offset, memory


def sample_header(header, folder, seed, supply, temperature):
    """The header with mismatch on, the sample's seed, supply and temperature, and nothing else."""
    text = Path(header).read_text()
    changes = 0
    lines = []
    for line in text.splitlines():
        lowered = line.lower().replace(" ", "")
        if lowered.startswith(".parammc_mm_switch="):
            line, changes = ".param MC_MM_SWITCH=1", changes + 1
        elif lowered.startswith(".option") and "seed=" in lowered:
            line = re.sub(r"seed=\S+", f"seed={seed}", line, flags=re.IGNORECASE)
            changes += 1
        elif lowered.startswith(".temp"):
            line, changes = f".temp {temperature:g}", changes + 1
        elif lowered.startswith(".paramvdd="):
            line, changes = f".param vdd={supply:g}", changes + 1
        lines.append(line)
    if changes != 4:
        raise BlockError(f"{header}: expected one line each for MC_MM_SWITCH, seed, .temp and "
                         f"vdd, changed {changes}")
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def sample_trips(folder, header, netlist, seed, ends):
    """Trim code of one sample, searched once, and its trimmed trip point at each end.

    The run is loaded at the first end, as the trim bench's run at that point is, so that
    its figure there is the trim bench's own."""
    folder.mkdir(parents=True, exist_ok=True)
    sample = sample_header(header, folder, seed, *ends[0])
    deck = folder / "trim.sp"
    trim_bench.write_deck(deck, sample, netlist)
    print(f"sample {seed}: loaded at {ends[0][0]} V, {ends[0][1]:g} C in {folder}", flush=True)
    trips = {}
    with open(folder / "ngspice.log", "w") as log:
        session = trim_bench.Session(deck, folder, log)
        try:
            comparator = trim_bench.Comparator(session, folder)
            comparator.set_point(trim_bench.SEARCH_VDD, trim_bench.SEARCH_TEMP)
            code, residual, _ = trim_bench.search(comparator)
            for supply, temperature in ends:
                comparator.set_point(supply, temperature)
                trips[(supply, temperature)] = trim_bench.trimmed_trip(comparator, code,
                                                                       residual).volts
                print(f"sample {seed} code {code:+d} at {supply} V, {temperature:g} C: "
                      f"{trips[(supply, temperature)] * 1e3:+.4f} mV", flush=True)
        finally:
            session.close()
    return code, trips


def worst_offset(folder, header, netlist, point, ledger, samples=SAMPLES):
    """Largest trimmed offset over the samples and the supply and temperature ends."""
    start = children_cpu()

    # Search the samples a few at a time. Each is its own ngspice process on one thread,
    # and the result does not depend on the order in which they finish.
    with ThreadPoolExecutor(max_workers=SAMPLE_WORKERS) as pool:
        futures = {seed: pool.submit(sample_trips, folder / f"sample_{seed}", header, netlist,
                                     seed, ENDS)
                   for seed in range(1, samples + 1)}
        results = {seed: future.result() for seed, future in futures.items()}

    worst = None
    for seed in sorted(results):
        code, trips = results[seed]
        for (supply, temperature), trip in trips.items():
            if worst is None or abs(trip) > abs(worst[0]):
                worst = (trip, seed, supply, temperature, code)
    ledger.add("offset", children_cpu() - start)
    trip, seed, supply, temperature, code = worst
    print(f"worst trimmed offset {trip * 1e3:+.4f} mV: sample {seed}, code {code:+d}, "
          f"{supply} V, {temperature:g} C", flush=True)
    return trip


# all parameters


def measure(folder, header, netlist, offset):
    """Every model parameter from the block benches at the sign-off corner."""
    if offset not in OFFSET_MODES:
        raise BlockError(f"offset mode {offset!r} is not one of {', '.join(OFFSET_MODES)}")
    folder = Path(folder).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
    point = corner()
    print(f"block benches at {point['corner']} ({point['process']}, {point['vdd']} V, "
          f"{point['temp']:g} C, tctrl {point['tctrl'] * 1e9:g} ns), offset {offset}", flush=True)
    ledger = Ledger()
    params = {}
    params.update(capacitances(folder / "capacitance", header, netlist, ledger))
    params["c_cross"] = cross_coupling(folder / "coupling", netlist)
    rows = track(folder / "track", header, netlist, point["vdd"], ledger)
    params.update(track_parameters(rows))
    params["noise_rms"] = noise(folder / "noise", header, netlist, point["vdd"], ledger)
    params["settle_residue"] = settle(folder / "settle", header, netlist, point["vdd"], ledger)
    params.update(comparator_timing(folder / "timing", header, netlist, point["vdd"], ledger))
    try:
        params["offset"], params["memory"] = nominal_offset(folder / "offset", header, netlist,
                                                            point, ledger)
        if offset == "worst":
            params["offset"] = worst_offset(folder / "worst", header, netlist, point, ledger)
    except (trim_bench.BenchError, trim.TrimError) as error:
        raise BlockError(f"offset bench: {error}") from None

    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    for bench, seconds in ledger.seconds.items():
        print(f"cpu {bench}: {seconds:.1f} s", flush=True)
    print(f"cpu block benches: {ledger.total():.1f} s ({offset} offset)", flush=True)
    return {name: params[name] for name in PARAMETERS}


def from_environment(folder, offset):
    """Every parameter at the corner of the command bench that calls it."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BlockError(f"{name} is not set")
    return measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], offset)


def bench_parameters(folder, given, offset, bench):
    """The parameter file of a model bench: a given file, or the block benches at its corner.

    Writes folder/model_params.txt, prints every value and returns the file's path."""
    corner_name = os.environ.get("SIGNOFF_CORNER", "unknown")
    if given:
        print(f"{bench}: parameters from {given}", flush=True)
        params = model.read_params(given)
        origin = f"copied from {given}"
    else:
        print(f"{bench}: block benches at {corner_name}", flush=True)
        params = from_environment(folder / "blocks", offset)
        origin = f"block benches at corner {corner_name}, {offset} offset"
    path = folder / "model_params.txt"
    model.write_params(path, params, f"{origin}\nwritten by benches/{bench}.py")
    print("model parameters:")
    print("\n".join(model.describe(params)))
    return path


def main(argv):
    """python3 -m okeweave.blocks OUT.params nominal|worst, inside a sign-off command bench."""
    if len(argv) != 2 or argv[1] not in OFFSET_MODES:
        print("usage: python3 -m okeweave.blocks OUT.params nominal|worst")
        return 2
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"error: {', '.join(missing)} not set")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    try:
        params = measure(folder / "blocks", header, netlist, argv[1])
        model.write_params(argv[0], params, f"written by okeweave/blocks.py at "
                           f"{os.environ.get('SIGNOFF_CORNER')}, {argv[1]} offset")
    except (BlockError, model.ModelError) as error:
        sys.exit(f"error: {error}")
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
