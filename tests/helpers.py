"""Test helpers for Okeweave."""

from okeweave import frame, ideal
from okeweave.measure import VCD_NAMES

IDENTIFIERS = {name: chr(33 + index) for index, name in enumerate(VCD_NAMES)}


def vcd_text(changes, names=VCD_NAMES, timescale="1 fs"):
    """eprvcd-style text from (time_fs, {name: value}) changes; all names start at 0."""
    lines = ["$date test $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {IDENTIFIERS[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{IDENTIFIERS[name]}" for name in names]
    lines.append("$end")
    for time, values in sorted(changes, key=lambda change: change[0]):
        lines.append(f"#{time}")
        lines += [f"{value}{IDENTIFIERS[name]}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def conversion_changes(conversions, delay_fs=700_000):
    """Changes for (converting slot, code, signs) conversions, valid one bit long."""
    changes = []
    for slot, code, signs in conversions:
        rise = frame.t0_fs(slot) + 10 * frame.T_BIT_FS + delay_fs
        values = {"valid": 1}
        values.update({f"code{bit}": (code >> bit) & 1 for bit in range(8)})
        values.update({f"signs{bit}": (signs >> bit) & 1 for bit in range(4)})
        changes.append((rise, values))
        changes.append((rise + frame.T_BIT_FS, {"valid": 0}))
    return changes


def ideal_conversions(case):
    slot_signs = ideal.signs(case.last_slot + 1)
    result = []
    for window in case.windows():
        y = ideal.window_value(window, case.x, slot_signs)
        result.append((window.converting_slot, ideal.ideal_code(y),
                       ideal.signs_word(ideal.window_signs(window, slot_signs))))
    return result


def write_case_text(path, rows, header="slot,x,mode"):
    path.write_text("# test case\n" + header + "\n" + "".join(f"{row}\n" for row in rows))
    return path


def printed_figures(text):
    """Figures printed as 'name = number' lines."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures
