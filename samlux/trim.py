import math
import os
import re
import sys
from pathlib import Path

from samlux import blocks

CODE_BITS = 5
CODES = 1 << CODE_BITS
TIMEOUT_SECONDS = blocks.TIMEOUT_SECONDS

FIXTURE = "benches/lib/fixture.spice"
UNIT = "circuits/trim_unit.spice"
LOAD = "xload outp outn termp termn vss output_load"
PROBE_CODE = CODES // 2
# ends of the bench current's tolerance for the static trim, 100 uA +-5%, in uA
TOLERANCE_CURRENTS = (95, 105)

UNIT_LINE = re.compile(r"^\s*unit_current\s*=\s*(\S+)\s*$")
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "singular matrix")


class TrimError(Exception):
    pass


def search(offset_at):
    measured = {}

    def lookup(code):
        if code not in measured:
            measured[code] = offset_at(code)
        return measured[code]

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if lookup(trial) <= 0:
            code = trial

    # the search ends on the last code at or below zero, so the code above may be closer
    if code + 1 < CODES and abs(lookup(code + 1)) < abs(lookup(code)):
        code += 1
    return code, lookup(code), list(measured)


def offset_before(offset_at):
    return (offset_at(CODES // 2 - 1) + offset_at(CODES // 2)) / 2


def result_name(current=None):
    """the vector of a code's offset, at the nominal bench current or at current uA"""
    return "offset_code_" if current is None else f"offset_{current}ua_code_"


def parse_session(text, current=None):
    pattern = re.compile(rf"^\s*{result_name(current)}(\d+)\s*=\s*(\S+)\s*$")
    offsets = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().lower().startswith("error") or any(
            mark in line.lower() for mark in FAILURE_MARKS
        ):
            raise TrimError(f"ngspice failed, line {number}: {line.strip()}")

        match = pattern.match(line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            volts = float(match.group(2))
        except ValueError:
            raise TrimError(f"line {number}: offset of code {code} is not a number: {match.group(2)}") from None
        if not math.isfinite(volts):
            raise TrimError(f"line {number}: offset of code {code} is {match.group(2)}")
        if code >= CODES:
            raise TrimError(f"line {number}: code {code} is out of range")
        millivolts = volts * 1e3
        if code in offsets and offsets[code] != millivolts:
            raise TrimError(f"line {number}: code {code} repeated with another offset")
        offsets[code] = millivolts

    missing = [code for code in range(CODES) if code not in offsets]
    if missing:
        where = "" if current is None else f" at {current} uA"
        raise TrimError(f"no offset{where} for codes {', '.join(map(str, missing))}")
    return offsets


def parse_unit_current(text):
    currents = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = UNIT_LINE.match(line)
        if not match:
            continue
        try:
            amperes = float(match.group(1))
        except ValueError:
            raise TrimError(f"line {number}: unit current is not a number: {match.group(1)}") from None
        if not math.isfinite(amperes) or amperes <= 0:
            raise TrimError(f"line {number}: unit current is {match.group(1)}")
        currents.append(amperes * 1e9)

    if len(currents) != 1:
        raise TrimError(f"{len(currents)} unit current lines where one was expected")
    return currents[0]


def dac_figures(offsets):
    missing = [code for code in range(CODES) if code not in offsets]
    if missing:
        raise TrimError(f"no offset for codes {', '.join(map(str, missing))}")
    if not all(math.isfinite(offsets[code]) for code in range(CODES)):
        raise TrimError("an offset is not a finite number")

    steps = [offsets[code + 1] - offsets[code] for code in range(CODES - 1)]
    middle = offset_before(offsets.__getitem__)
    mean_step = (offsets[CODES - 1] - offsets[0]) / (CODES - 1)
    dnl = max(abs(step - mean_step) for step in steps)

    # the search leaves at most half the step at its crossing, and the dnl stands for a step
    # that mismatch moves away from its nominal size
    return {
        "span_mv": min(offsets[CODES - 1] - middle, middle - offsets[0]),
        "step_min_mv": min(steps),
        "step_max_mv": max(steps),
        "offset_mid_mv": middle,
        "dnl_mv": dnl,
        "residual_bound_mv": max(steps) / 2 + dnl,
    }


def code_bits(code):
    return [(code >> bit) & 1 for bit in reversed(range(CODE_BITS))]


def unit_probe(root):
    # one unit cell outside the core, whose flat extracted netlist keeps no device currents;
    # it sits on the core's own nbias with both outputs at the main tia input's level
    try:
        renamed = blocks.renamed_subcircuit(root, UNIT, "trim_unit", "trim_unit_probe")
    except blocks.BlockError as error:
        raise TrimError(str(error)) from None
    return [renamed, "xprobe probe probe vdd ibias vdd vss trim_unit_probe", "eprobe probe vss iin vss 1"]


def deck(header, netlist, root, probe=False):
    lines = blocks.prologue("samlux offset trim, 32 operating points in one session", header, netlist)
    lines += [blocks.project_file(root, FIXTURE), LOAD, ""]
    if probe:
        lines += [*unit_probe(root), ""]

    # a trim one sits exactly at the corner supply, handed to the control block as a vector
    lines.append(".csparam trim_high = {vdd}")

    lines += ["", ".control"]
    # the dac bench reads every code again at both ends of the bench current's tolerance
    for current in [None, *(TOLERANCE_CURRENTS if probe else ())]:
        if current is not None:
            lines += ["", f"alter ibias dc = {current}u"]
        name = result_name(current)
        for code in range(CODES):
            lines.append("")
            for bit, level in zip(reversed(range(CODE_BITS)), code_bits(code)):
                lines.append(f"alter vt{bit} dc = {'trim_high' if level else '0'}")
            lines.append("op")
            lines.append(f"let {name}{code} = v(outp) - v(outn)")
            lines.append(f"print {name}{code}")
            if probe and current is None and code == PROBE_CODE:
                lines.append("let unit_current = -i(eprobe)")
                lines.append("print unit_current")
    lines += ["", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def run(run_dir):
    try:
        return blocks.ngspice(run_dir, "trim.sp", Path(run_dir) / "trim.log", TIMEOUT_SECONDS)
    except blocks.BlockError as error:
        raise TrimError(str(error)) from None


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--dac"]):
        print(f"samlux.trim: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 1

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        run_dir = Path(environment("SIGNOFF_DIR"))
        dac = arguments == ["--dac"]
        (run_dir / "trim.sp").write_text(deck(header, netlist, Path.cwd(), probe=dac))
        log = run(run_dir)
        offsets = parse_session(log)
        if dac:
            figures = dac_figures(offsets)
            unit_current = parse_unit_current(log)
            tolerance = {current: dac_figures(parse_session(log, current)) for current in TOLERANCE_CURRENTS}
    except (TrimError, OSError) as error:
        print(f"samlux.trim: {error}", file=sys.stderr)
        return 1

    if dac:
        for name, value in figures.items():
            print(f"{name} = {value + 0.0:.4f}")
        print(f"unit_current_na = {unit_current:.2f}")
        for current, found in tolerance.items():
            print(f"span_{current}ua_mv = {found['span_mv'] + 0.0:.4f}")
            print(f"residual_bound_{current}ua_mv = {found['residual_bound_mv'] + 0.0:.4f}")
        return 0

    code, after, _ = search(offsets.__getitem__)
    before = offset_before(offsets.__getitem__)
    print(f"code = {code}")
    print(f"offset_before_mv = {abs(before):.4f}")
    print(f"offset_after_mv = {abs(after):.4f}")
    print(f"offset_signed_before_mv = {before:.4f}")
    print(f"step_mv = {(offsets[CODES - 1] - offsets[0]) / (CODES - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
