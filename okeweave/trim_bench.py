"""Okeweave comparator trim search"""

import math
import re
import subprocess
from pathlib import Path

from okeweave import trim

CDAC = Path(__file__).resolve().parent.parent / "spice" / "cdac.sp"

SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0

# Frame timing in seconds. The trim step and the clock fall while the inputs still float, so that
# their charge comes back before the refresh closes. The 5 ns refresh leaves 0.11 mV of a 20 mV
# change on the joined array at slow, 1.62 V and 0 C.
FRAME = 10e-9
EDGE = 100e-12
# The joins close at the start of a lead-in with the refresh on and no clock, so that the top plates
# have settled onto TC before the first frame holds its level.
JOIN = 0.1e-9
LEAD = 10e-9
HOLD = 5e-9
STEP = 5.2e-9
CLOCK = 7.2e-9
END = 9.5e-9
RELEASE = 9.7e-9
# Read OA just before the clock falls. A comparison still unresolved there reads low, as the
# macro's decision latch then takes dn.
SAMPLE = END - 50e-12

# Expected offset change per code and its spread over the corners, used only to place the ramps.
# The steps run from 3.24 mV at fast to 3.74 mV at slow.
CODE_STEP = 3.48e-3
STEP_SPREAD = 0.3e-3

FINE = 0.25e-3
COARSE = 0.5e-3
MOST_FRAMES = 24
ATTEMPTS = 8
DONE = "@@trim-done@@"

DECK = """Okeweave comparator trim search
.include {header}
.include {netlist}

* sub-millivolt figures, so a tighter tolerance than the whole-converter runs
.option reltol=1e-4 noinit

* drive supply and references through their source impedance
vdda vdda_src 0 {{vdd}}
rdda vdda_src vdda 1
cdda vdda 0 100p
vrefp refp_src 0 1.2
rrefp refp_src vrefp 50
crefp vrefp 0 20p
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 50
cvcm vcm 0 20p
vrefn refn_src 0 0
rrefn refn_src vrefn 50
crefn vrefn 0 20p

* hold the trim inputs static, set per code between transients
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* frame: hold the inputs, step the trim, compare, drop the step and clock, then refresh
vrst rst_src 0 {rst}
rrst rst_src rst 50
vstep ts_src 0 {step}
rstep ts_src trim_step 50
vclk clk_src 0 {clock}
rclk clk_src clk 50

* ramp the differential input, set per transient
vpos in_p_src 0 pwl(0 0.6 1u 0.6)
vneg in_m_src 0 pwl(0 0.6 1u 0.6)
rpos in_p_src in_p 100
rneg in_m_src in_m 100

* load each input with the joined array as in the converter: top-plate switches
* and tc_reset open, bottom plates held at VCM, and the joins closed by their own
* bootstraps before the first refresh ends
vtopg topg 0 0
vjoin join_src 0 {join}
rjoin join_src join 50
xjoin join join_b join_d vdda 0 join_driver
xbootp join_b join_d inp joinp vdda 0 join_bootstrap
xbootm join_b join_d inm joinm vdda 0 join_bootstrap
xarray inp inm tpa tpb tpc tpd tna tnb tnc tnd
+ bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p
+ bot_p bot_p bot_p bot_p bot_p bot_p
+ bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m bot_m
+ bot_m bot_m bot_m bot_m bot_m bot_m
+ topg topg topg topg joinp joinm topg vcm 0 cdac_array
rbotp vcm_src bot_p 100
rbotm vcm_src bot_m 100
{wiring}

* refresh the floating inputs every frame
xrsp inp rst in_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1
xrsm inm rst in_m 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1

* load each rail with eight decision latches and its wire
xdut inp inm clk oa ob trim_step t4 t3 t2 t1 t0 vrefp vcm vrefn vdda 0 comparator
coa oa 0 50f
cob ob 0 50f
.end
"""


class BenchError(RuntimeError):
    pass


def pulses(supply):
    """Join, reset, trim step and clock pulse vectors for one supply."""
    return {
        "join": [0, supply, JOIN, EDGE, EDGE, 1.0, 2.0],
        "rst": [supply, 0, LEAD + HOLD, EDGE, EDGE, RELEASE - HOLD - EDGE, FRAME],
        "step": [0, supply, LEAD + STEP, EDGE, EDGE, END - STEP - EDGE, FRAME],
        "clk": [0, supply, LEAD + CLOCK, EDGE, EDGE, END - CLOCK - EDGE, FRAME],
    }


def number(value):
    return value if isinstance(value, str) else f"{value:.9g}"


def tc_wiring(plus, minus):
    """The TC wire loads of spice/cdac.sp, moved onto two nodes of a bench."""
    wiring = [line for line in CDAC.read_text().splitlines()
              if re.match(r"cwtc[pn]\s+TC[PN]\s+VSS\s+\S+\s*$", line)]
    if len(wiring) != 2:
        raise BenchError(f"{CDAC}: expected the two TC wire loads, found {len(wiring)}")
    return [line.replace("VSS", "0").replace("TCP", plus).replace("TCN", minus)
            for line in wiring]


def write_deck(path, header, netlist):
    shapes = {name: "pulse(" + " ".join(number(v) for v in vector) + ")"
              for name, vector in pulses("{vdd}").items()}
    path.write_text(DECK.format(header=header, netlist=netlist, join=shapes["join"],
                                rst=shapes["rst"], step=shapes["step"], clock=shapes["clk"],
                                wiring="\n".join(tc_wiring("inp", "inm"))))


def stepped_points(levels):
    """PWL points that hold each frame's level through its refresh.

    Each change falls between the previous frame's decision and the release of the refresh.
    """
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        change = LEAD + index * FRAME + (SAMPLE + RELEASE) / 2
        points += [(change, levels[index]), (change + EDGE / 2, level)]
    points.append((LEAD + len(levels) * FRAME, levels[-1]))
    return points


def ramp_points(levels):
    """PWL points of a straight ramp that passes each frame's level at its hold instant."""
    count = len(levels)
    stop = LEAD + count * FRAME
    slope = (levels[-1] - levels[0]) / (count - 1) / FRAME if count > 1 else 0.0
    start = levels[0] - slope * (LEAD + HOLD)
    return [(0.0, start), (stop, start + slope * stop)]


class Session:
    """One ngspice process in pipe mode, fed one command group at a time."""

    def __init__(self, deck, folder, log):
        self.folder = folder
        self.log = log
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        try:
            text = self.run("set num_threads=1", "save v(oa)")
        except BenchError:
            self.close()
            raise

        # The kit's models need ngspice's HSPICE compatibility, which the kit's spinit sets.
        if "Compatibility modes selected: hs" not in text:
            self.close()
            raise BenchError("ngspice runs without the kit's compatibility mode (set ngbehavior=hsa "
                             "in the .spiceinit that SPICE_USERINIT_DIR names)")

    def run(self, *commands):
        for command in commands + (f"echo {DONE}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                errors = [text.strip() for text in lines if "error" in text.lower()]
                raise BenchError(f"ngspice stopped during {'; '.join(commands)}"
                                 + (f": {errors[0]}" if errors else ""))
            if line.strip() == DONE:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        for line in lines:
            lowered = line.lower()
            if "error" in lowered or "interrupted" in lowered or "too small" in lowered:
                raise BenchError(f"ngspice failed during {'; '.join(commands)}: {line.strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
        self.process.wait()


class Comparator:
    """The comparator in its bench, one sample, driven frame by frame."""

    def __init__(self, session, folder):
        self.session = session
        self.folder = folder
        self.supply = None
        self.transients = 0
        self.frames = 0

    def set_point(self, supply, temperature):
        commands = [f"option temp={number(temperature)}", f"alter vdda dc={number(supply)}"]
        for name, vector in pulses(supply).items():
            commands.append(f"alter @v{name}[pulse] = [ " + " ".join(number(v) for v in vector) + " ]")
        self.session.run(*commands)
        self.supply = supply
        print(f"point {supply:.2f} V, {temperature:g} C", flush=True)

    def _transient(self, code, levels, stepped=False):
        bits = trim.code_bits(code)
        commands = [f"alter vt{4 - index} dc={number(bit * self.supply)}"
                    for index, bit in enumerate(bits)]
        count = len(levels)
        stop = LEAD + count * FRAME
        points = stepped_points(levels) if stepped else ramp_points(levels)
        for name, sign in (("vpos", 1), ("vneg", -1)):
            vector = " ".join(f"{number(time)} {number(0.6 + sign * level / 2)}"
                              for time, level in points)
            commands.append(f"alter @{name}[pwl] = [ {vector} ]")
        self.transients += 1
        self.frames += count
        data = self.folder / "oa.txt"
        if data.exists():
            data.unlink()
        commands += [f"tran 1n {number(stop)}", f"wrdata {data.name} v(oa)", "destroy all"]
        self.session.run(*commands)
        rows = trim.read_wrdata(data)
        if rows[-1][0] < stop * (1 - 1e-6):
            raise BenchError(f"transient ended at {rows[-1][0]:.4g} s of {stop:.4g} s")
        times = [LEAD + frame * FRAME + SAMPLE for frame in range(count)]
        return trim.decisions(rows, times, self.supply)

    def decide(self, code):
        """Decision at zero input, one frame."""
        decision = self._transient(code, [0.0])[0]
        print(f"  code {code:+d} at 0 mV: {'high' if decision else 'low'}", flush=True)
        return decision

    def decide_after(self, code, previous, level):
        """Decisions of two frames, the first at the previous level and the second at the level."""
        return tuple(self._transient(code, [previous, level], stepped=True))

    def ramp(self, code, low, high, step):
        count = min(MOST_FRAMES, int(math.ceil((high - low) / step - 1e-9)) + 1)
        levels = [low + (high - low) * index / (count - 1) for index in range(count)]
        decided = self._transient(code, levels)
        print(f"  code {code:+d} from {low * 1e3:.3f} to {high * 1e3:.3f} mV: "
              + "".join(str(d) for d in decided), flush=True)
        return levels, decided

    def trip(self, code, low, high, step=FINE):
        """Trip point at one code, the ramp moved outward until it holds the trip point."""
        changed = False
        missed = None
        for _ in range(ATTEMPTS):
            levels, decided = self.ramp(code, low, high, step)
            side = trim.below_or_above(decided)
            changed = changed or len(set(decided)) > 1

            # Move a ramp that missed the trip point by its width, and widen one that ends inside a
            # band of mixed decisions by its width on that side, so that a later ramp holds the band.
            # Two overlapping ramps that missed on opposite sides straddle a trip point that moves
            # with the previous decision, so the next ramp spans both.
            width = high - low
            if side and len(set(decided)) == 1 and missed and missed[0] == -side:
                low, high = min(low, missed[1]), max(high, missed[2])
                missed = None
            elif side and len(set(decided)) == 1:
                missed = (side, low, high)
                low, high = low + side * (width - step), high + side * (width - step)
            elif side < 0:
                low -= width
            elif side > 0:
                high += width
            else:
                result = trim.trip_point(levels, decided)
                if levels[1] - levels[0] > 1.01 * step:
                    return self.trip(code, result.volts - 2 * step, result.volts + 2 * step, step)
                return result
        if changed:
            raise BenchError(f"no ramp at code {code:+d} held the whole band of mixed decisions "
                             f"(the last ran from {low * 1e3:.1f} to {high * 1e3:.1f} mV)")
        raise BenchError(f"the comparator never changes its decision at code {code:+d} "
                         f"in {ATTEMPTS} ramps, the last from {low * 1e3:.1f} to {high * 1e3:.1f} mV")


def search(comparator):
    """Nearest trim code at the search point, with its residual offset there (None outside the range)."""
    below, above = trim.search_code(comparator.decide)
    if below is None:
        print("offset lies below the trim range, so code -15 leaves a residual", flush=True)
        return -15, None, False
    if above is None:
        print("offset lies above the trim range, so code +15 leaves a residual", flush=True)
        return 15, None, False

    # The residual below the boundary lies within one step above 0 mV, the other one step lower.
    low = comparator.trip(below, 0.0, CODE_STEP + COARSE, COARSE)
    guess = low.volts - CODE_STEP
    high = comparator.trip(above, guess - 1.5 * COARSE, guess + 1.5 * COARSE, COARSE)
    residuals = {below: low.volts, above: high.volts}
    code = trim.nearest_code(residuals)
    print(f"boundary between codes {below:+d} ({low.volts * 1e3:.3f} mV) and {above:+d} "
          f"({high.volts * 1e3:.3f} mV): code {code:+d}", flush=True)
    return code, residuals[code], True


def trimmed_trip(comparator, code, residual):
    """Trip point at the chosen code, the ramp placed around the residual found by the search."""
    if residual is None:
        return comparator.trip(code, -60e-3, 60e-3)
    return comparator.trip(code, residual - 1.5e-3, residual + 1.5e-3)


def measure(comparator, code, residual, range_ends=True):
    """Offsets at the run's point: trimmed, untrimmed and, if asked, both ends of the range."""
    trimmed = trimmed_trip(comparator, code, residual)
    offsets = {code: trimmed.volts}

    # Place each further ramp from what is measured already, allowing for the spread of the step.
    if 0 not in offsets:
        guess = trimmed.volts + code * CODE_STEP
        spread = max(COARSE, abs(code) * STEP_SPREAD)
        offsets[0] = comparator.trip(0, guess - spread, guess + spread, COARSE).volts
    if not range_ends:
        return offsets
    if 15 not in offsets:
        guess = offsets[0] - 15 * CODE_STEP
        spread = 15 * STEP_SPREAD
        offsets[15] = comparator.trip(15, guess - spread, guess + spread, COARSE).volts
    if -15 not in offsets:
        guess = 2 * offsets[0] - offsets[15]
        offsets[-15] = comparator.trip(-15, guess - 1.5 * COARSE, guess + 1.5 * COARSE, COARSE).volts
    return offsets
