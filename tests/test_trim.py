import errno
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from samlux import blocks, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CODES = trim.CODES
STEP = 6.2
TIE = 3.1
WEAK_MSB = -2.5


def linear_dac(offset0, step=STEP, carry=0.0):
    """offset in mV, with an extra carry * step on every code from 16 up"""
    return [offset0 + step * (code - 15.5) + (carry * step if code >= CODES // 2 else 0.0) for code in range(CODES)]


def bracketed_dac(lower, below, above, step=STEP):
    """exact offsets below and above at codes lower and lower + 1, regular steps elsewhere"""
    return [
        below - step * (lower - code) if code <= lower else above + step * (code - lower - 1)
        for code in range(CODES)
    ]


def mirrored(table):
    return [-table[CODES - 1 - code] for code in range(CODES)]


def brute_force(table):
    return int(np.argmin(np.abs(table)))


def sign_brackets(table):
    return [code for code in range(CODES - 1) if table[code] <= 0 < table[code + 1]]


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice must not start in unit tests")

    monkeypatch.setattr(blocks.subprocess, "run", refuse)


# monotonic dac

LINEAR_OFFSETS = [-120.0, -98.0, -95.0, -23.7, -1.0, 3.1, 17.3, 90.0, 98.0, 120.0]


@pytest.mark.parametrize("offset0", LINEAR_OFFSETS)
def test_linear_offset_before_is_offset0(offset0):
    table = linear_dac(offset0)
    assert trim.offset_before(table.__getitem__) == pytest.approx(offset0, abs=1e-9)


@pytest.mark.parametrize("offset0", LINEAR_OFFSETS)
def test_linear_search_matches_brute_force(offset0):
    table = linear_dac(offset0)
    code, after, visited = trim.search(table.__getitem__)
    assert code == brute_force(table)
    assert after == table[code]
    assert len(visited) <= 6
    assert len(set(visited)) == len(visited)
    if table[0] <= 0 <= table[-1]:
        assert abs(after) <= STEP / 2 + 1e-9


@pytest.mark.parametrize("offset0, expected", [(98.0, 0), (120.0, 0), (-98.0, 31), (-120.0, 31)])
def test_offset_beyond_range_ends_on_rail(offset0, expected):
    table = linear_dac(offset0)
    assert all(value > 0 for value in table) or all(value < 0 for value in table)
    code, after, _ = trim.search(table.__getitem__)
    assert code == expected
    assert after == table[expected]


@pytest.mark.parametrize("offset0, path", [
    (-23.7, [16, 24, 20, 18, 19]),
    (-3.1, [16, 24, 20, 18, 17]),
    (120.0, [16, 8, 4, 2, 1, 0]),
    (-120.0, [16, 24, 28, 30, 31]),
])
def test_search_visits_trials_from_msb(offset0, path):
    _, _, visited = trim.search(linear_dac(offset0).__getitem__)
    assert visited == path


def test_each_code_is_measured_once():
    calls = []
    table = linear_dac(-23.7)

    def offset_at(code):
        calls.append(code)
        return table[code]

    trim.search(offset_at)
    assert sorted(calls) == sorted(set(calls))


# carry dnl

CARRY_CASES = [
    (1.5, -23.7, 18),
    (1.5, -5.0, 16),
    (1.5, -2.0, 15),
    (1.5, 10.0, 14),
    (-0.7, 2.0, 16),
    (-0.7, 5.0, 15),
    (-0.7, -4.0, 17),
]


@pytest.mark.parametrize("carry", [1.5, -0.7])
def test_carry_offset_before_is_mean_of_15_and_16(carry):
    table = linear_dac(-23.7, carry=carry)
    before = trim.offset_before(table.__getitem__)
    assert before == (table[15] + table[16]) / 2
    assert before == pytest.approx(-23.7 + carry * STEP / 2, abs=1e-9)


@pytest.mark.parametrize("carry, offset0, expected", CARRY_CASES)
def test_carry_search_picks_better_bracketing_code(carry, offset0, expected):
    table = linear_dac(offset0, carry=carry)
    assert np.all(np.diff(table) > 0)

    [lower] = sign_brackets(table)
    best = min((lower, lower + 1), key=lambda code: abs(table[code]))
    code, after, visited = trim.search(table.__getitem__)
    assert code == best == expected == brute_force(table)
    assert after == table[code]
    assert abs(after) <= (table[lower + 1] - table[lower]) / 2
    assert len(visited) <= 6


# non-monotonic carry

def test_weak_msb_lands_on_crossing_above_carry():
    # code 16 sits 1.5 steps below code 15, so there are sign changes at 13/14 and at 16/17
    table = linear_dac(10.0, carry=WEAK_MSB)
    assert table[16] < table[15]
    assert sign_brackets(table) == [13, 16]

    code, after, _ = trim.search(table.__getitem__)
    assert code == 16
    assert after == table[16] == pytest.approx(-2.4, abs=1e-9)
    assert brute_force(table) == 14
    assert abs(after) <= STEP * (1 + abs(WEAK_MSB))


@pytest.mark.parametrize("offset0", np.linspace(-78.0, 78.0, 27))
def test_weak_msb_residual_bound(offset0):
    table = linear_dac(offset0, carry=WEAK_MSB)
    code, after, _ = trim.search(table.__getitem__)
    lower = code if table[code] <= 0 else code - 1
    assert table[lower] <= 0 < table[lower + 1]
    assert after == table[code]
    assert abs(after) <= STEP * (1 + abs(WEAK_MSB))


@pytest.mark.xfail(strict=True, reason=(
    "the search follows the sign at its trial codes, so a weak MSB holds it on the crossing "
    "above code 16 while code 14 is closer to zero"
))
def test_weak_msb_against_brute_force():
    table = linear_dac(10.0, carry=WEAK_MSB)
    code, _, _ = trim.search(table.__getitem__)
    assert code == brute_force(table)


# ties and unequal brackets

@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("lower", [0, 15, 16, 30])
def test_tie_keeps_negative_code(lower, mirror):
    table = bracketed_dac(lower, -TIE, TIE)
    if mirror:
        table = mirrored(table)
    negative = table.index(-TIE)
    assert table[negative + 1] == TIE

    result = trim.search(table.__getitem__)
    assert result == trim.search(table.__getitem__)
    code, after, _ = result
    assert code == negative
    assert abs(after) == TIE


UNEQUAL = [
    (15, -2.0, 4.0, -2.0),
    (15, -4.0, 2.0, 2.0),
    (16, -2.0, 4.0, -2.0),
    (16, -4.0, 2.0, 2.0),
    (0, -2.0, 4.0, -2.0),
    (30, -4.0, 2.0, 2.0),
]


@pytest.mark.parametrize("lower, below, above, expected", UNEQUAL)
def test_unequal_bracket_picks_smaller_magnitude(lower, below, above, expected):
    table = bracketed_dac(lower, below, above)
    code, after, _ = trim.search(table.__getitem__)
    assert after == expected
    assert code == (lower if expected == below else lower + 1)


@pytest.mark.parametrize("lower, below, above, expected", UNEQUAL)
def test_mirrored_unequal_bracket(lower, below, above, expected):
    table = bracketed_dac(lower, below, above)
    code, after, _ = trim.search(table.__getitem__)
    mirror_code, mirror_after, _ = trim.search(mirrored(table).__getitem__)
    assert mirror_after == -expected
    assert mirror_code == CODES - 1 - code


# wrong dac sign

@pytest.mark.parametrize("offset0, rail", [(-23.7, 31), (0.0, 31), (3.2, 1), (23.7, 1)])
def test_falling_dac_ends_on_rail(offset0, rail):
    # with every trial rejected the search compares codes 0 and 1, and code 1 is closer
    table = [-value for value in linear_dac(-offset0)]
    assert np.all(np.diff(table) < 0)

    code, after, _ = trim.search(table.__getitem__)
    before = trim.offset_before(table.__getitem__)
    assert code == rail
    assert after == table[rail]
    assert abs(after) >= abs(before) + 14 * STEP


# session log

def test_session_log_parses_to_millivolts():
    offsets = trim.parse_session((CASES / "trim_session.log").read_text())
    assert sorted(offsets) == list(range(CODES))
    assert offsets[0] == pytest.approx(-57.4, abs=1e-9)
    assert offsets[23] == pytest.approx(0.1, abs=1e-9)
    assert offsets[31] == pytest.approx(20.1, abs=1e-9)
    assert np.allclose(np.diff([offsets[code] for code in range(CODES)]), 2.5, atol=1e-9)


def test_session_log_trims_to_code_23():
    offsets = trim.parse_session((CASES / "trim_session.log").read_text())
    code, after, _ = trim.search(offsets.__getitem__)
    assert code == 23
    assert after == pytest.approx(0.1, abs=1e-9)
    assert trim.offset_before(offsets.__getitem__) == pytest.approx(-18.65, abs=1e-9)


def test_volts_become_millivolts():
    text = "".join(f"offset_code_{code} = 0.0031\n" for code in range(CODES))
    offsets = trim.parse_session(text)
    assert all(value == pytest.approx(3.1, abs=1e-12) for value in offsets.values())


def test_repeated_code_with_same_value_is_kept():
    text = "".join(f"  offset_code_{code} = {code * 1e-3:.6e}\r\n" for code in range(CODES))
    offsets = trim.parse_session(text + "offset_code_4 = 4.000000e-03\n")
    assert offsets[4] == pytest.approx(4.0, abs=1e-12)


GARBLED = [
    ("trim_missing_code.log", r"^no offset for codes 7$"),
    ("trim_truncated.log", r"^no offset for codes 14, 15, .*, 31$"),
    ("trim_text_in_number.log", r"offset of code 5 is not a number: -4\.49O00e-02"),
    ("trim_nan.log", r"offset of code 9 is nan"),
    ("trim_inf.log", r"offset of code 30 is inf"),
    ("trim_repeated_code.log", r"code 4 repeated with another offset"),
    ("trim_code_32.log", r"code 32 is out of range"),
    ("trim_error.log", r"ngspice failed, line \d+: Error\(parse\.c--checkvalid\)"),
    ("trim_timestep.log", r"ngspice failed, line \d+: .*Timestep too small"),
    ("trim_aborted.log", r"ngspice failed, line \d+: op simulation\(s\) aborted"),
    ("trim_singular_matrix.log", r"ngspice failed, line \d+: Warning: singular matrix"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_log_raises(name, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_session((CASES / name).read_text())


def test_failure_names_its_line():
    with pytest.raises(trim.TrimError, match=r"^ngspice failed, line 2: Error: no such vector v\(outp\)$"):
        trim.parse_session("offset_code_0 = 1e-3\n  Error: no such vector v(outp)\n")


# deck

def alter_blocks(text):
    lines = text.splitlines()
    blocks = {}
    for index, line in enumerate(lines):
        match = re.fullmatch(r"let offset_code_(\d+) = v\(outp\) - v\(outn\)", line)
        if match:
            assert lines[index - 1] == "op"
            assert lines[index + 1] == f"print offset_code_{match.group(1)}"
            blocks[int(match.group(1))] = lines[index - 6:index - 1]
    return blocks


def test_deck_has_32_operating_points(tmp_path):
    text = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert sum(line == "op" for line in lines) == CODES
    assert sorted(alter_blocks(text)) == list(range(CODES))
    assert lines[-3:] == ["quit", ".endc", ".end"]


def test_deck_includes_header_netlist_and_libraries(tmp_path):
    header = tmp_path / "corner.spice"
    netlist = tmp_path / "samlux.spice"
    lines = trim.deck(header, netlist, ROOT).splitlines()
    includes = [line for line in lines if line.startswith(".include ")]
    assert includes[:2] == [f".include {header.resolve()}", f".include {netlist.resolve()}"]
    fixture = (ROOT / trim.FIXTURE).read_text()
    expected = [line.replace("$ROOT", str(ROOT.resolve())) for line in fixture.splitlines() if line.startswith(".include ")]
    assert includes[2:] == expected
    assert "$ROOT" not in "\n".join(lines)
    assert trim.LOAD in lines


def test_deck_sets_code_21_bits(tmp_path):
    text = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT)
    assert ".csparam trim_high = {vdd}" in text.splitlines()
    assert alter_blocks(text)[21] == [
        "alter vt4 dc = trim_high",
        "alter vt3 dc = 0",
        "alter vt2 dc = trim_high",
        "alter vt1 dc = 0",
        "alter vt0 dc = trim_high",
    ]


def test_deck_alters_spell_every_code(tmp_path):
    text = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT)
    for code, block in alter_blocks(text).items():
        bits = [re.fullmatch(r"alter vt(\d) dc = (trim_high|0)", line).groups() for line in block]
        assert [int(bit) for bit, _ in bits] == [4, 3, 2, 1, 0]
        assert sum(1 << int(bit) for bit, level in bits if level == "trim_high") == code


def test_code_bits_are_msb_first():
    assert trim.code_bits(21) == [1, 0, 1, 0, 1]
    assert trim.code_bits(16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(15) == [0, 1, 1, 1, 1]


# ngspice run

def fake_ngspice(monkeypatch, outcome):
    calls = []

    def run(command, **options):
        calls.append((command, options))
        if isinstance(outcome, BaseException):
            raise outcome
        return subprocess.CompletedProcess(command, outcome[0], stdout=outcome[1])

    monkeypatch.setattr(blocks.subprocess, "run", run)
    return calls


def test_run_keeps_log(monkeypatch, tmp_path):
    calls = fake_ngspice(monkeypatch, (0, "offset_code_0 = 1e-3\n"))
    assert trim.run(tmp_path) == "offset_code_0 = 1e-3\n"
    assert (tmp_path / "trim.log").read_text() == "offset_code_0 = 1e-3\n"
    [(command, options)] = calls
    assert command == ["ngspice", "-b", "trim.sp"]
    assert options["cwd"] == tmp_path


@pytest.mark.parametrize("outcome, message", [
    ((1, "Error: deck\n"), r"^ngspice exited with status 1, see .*trim\.log$"),
    (subprocess.TimeoutExpired(["ngspice"], trim.TIMEOUT_SECONDS, output=b"Error: deck\n"), r"^ngspice timed out after 1200 s$"),
    (FileNotFoundError(errno.ENOENT, os.strerror(errno.ENOENT), "ngspice"), r"^cannot start ngspice: No such file or directory$"),
])
def test_run_failures(monkeypatch, tmp_path, outcome, message):
    fake_ngspice(monkeypatch, outcome)
    with pytest.raises(trim.TrimError, match=message):
        trim.run(tmp_path)
    if not isinstance(outcome, OSError):
        assert (tmp_path / "trim.log").read_text() == "Error: deck\n"


# command line

NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]


def set_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "samlux.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("empty", [False, True])
def test_main_without_environment(monkeypatch, tmp_path, capsys, name, empty):
    set_environment(monkeypatch, tmp_path)
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)

    assert trim.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"samlux.trim: {name} is not set"]
    assert not (tmp_path / "trim.sp").exists()


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim, "run", lambda run_dir: (CASES / "trim_session.log").read_text())

    assert trim.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "code = 23",
        "offset_before_mv = 18.6500",
        "offset_after_mv = 0.1000",
        "offset_signed_before_mv = -18.6500",
        "step_mv = 2.5000",
    ]
    assert (tmp_path / "trim.sp").read_text() == trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", Path.cwd())


def test_main_reports_garbled_log(monkeypatch, tmp_path, capsys):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim, "run", lambda run_dir: (CASES / "trim_missing_code.log").read_text())

    assert trim.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["samlux.trim: no offset for codes 7"]


def test_dac_figures_of_linear_dac():
    offsets = {code: -2.0 + 6.2 * (code - 15.5) for code in range(trim.CODES)}
    figures = trim.dac_figures(offsets)
    assert figures["offset_mid_mv"] == pytest.approx(-2.0)
    assert figures["span_mv"] == pytest.approx(6.2 * 15.5)
    assert figures["step_min_mv"] == pytest.approx(6.2)
    assert figures["step_max_mv"] == pytest.approx(6.2)


@pytest.mark.parametrize("short_side", ["low", "high"])
def test_dac_span_is_the_smaller_side(short_side):
    offsets = {code: 5.0 * (code - 15.5) for code in range(trim.CODES)}
    if short_side == "low":
        offsets[0] = offsets[1] - 1.0
        expected = 5.0 * 14.5 + 1.0
    else:
        offsets[31] = offsets[30] + 1.0
        expected = 5.0 * 14.5 + 1.0
    figures = trim.dac_figures(offsets)
    assert figures["span_mv"] == pytest.approx(expected)
    assert figures["step_min_mv"] == pytest.approx(1.0)
    assert figures["step_max_mv"] == pytest.approx(5.0)


def test_dac_carry_step_shows_as_extreme():
    offsets = {code: 6.0 * (code - 15.5) for code in range(trim.CODES)}
    for code in range(16, trim.CODES):
        offsets[code] += 3.0
    figures = trim.dac_figures(offsets)
    assert figures["step_max_mv"] == pytest.approx(9.0)
    assert figures["step_min_mv"] == pytest.approx(6.0)
    assert figures["offset_mid_mv"] == pytest.approx(1.5)


def test_main_rejects_unknown_argument(capsys):
    assert trim.main(["--spam"]) == 1
    assert capsys.readouterr().err.startswith("samlux.trim:")


def test_run_keeps_stderr_apart(monkeypatch, tmp_path):
    def run(command, **options):
        assert options["stderr"] == subprocess.PIPE
        return subprocess.CompletedProcess(command, 0, stdout="offset_code_0 = 1e-3\n", stderr="Note: gmin stepping\n")

    monkeypatch.setattr(blocks.subprocess, "run", run)
    assert trim.run(tmp_path) == "offset_code_0 = 1e-3\nNote: gmin stepping\n"


# dnl and residual bound

def stepped_dac(steps):
    offsets = {0: 0.0}
    for code, step in enumerate(steps, start=1):
        offsets[code] = offsets[code - 1] + step
    return offsets


def test_linear_dac_bound_is_half_step():
    figures = trim.dac_figures({code: 4.0 + 6.2 * (code - 15.5) for code in range(CODES)})
    assert figures["dnl_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["residual_bound_mv"] == pytest.approx(3.1)


def test_wide_carry_step_known_bound():
    # 30 steps of 6 mV and one of 9 mV: mean 189 / 31, so the dnl is 9 - 189 / 31
    steps = [6.0] * (CODES - 1)
    steps[15] = 9.0
    figures = trim.dac_figures(stepped_dac(steps))
    assert figures["dnl_mv"] == pytest.approx(9.0 - 189.0 / 31)
    assert figures["residual_bound_mv"] == pytest.approx(4.5 + 9.0 - 189.0 / 31)


@pytest.mark.parametrize("wide_code", [0, 29])
def test_bound_is_the_same_wherever_the_wide_step_sits(wide_code):
    steps = [6.0] * (CODES - 1)
    steps[wide_code] = 9.0
    figures = trim.dac_figures(stepped_dac(steps))
    assert figures["residual_bound_mv"] == pytest.approx(4.5 + 9.0 - 189.0 / 31)


@pytest.mark.parametrize("narrow_first", [False, True])
def test_dnl_picks_the_larger_deviation_in_either_order(narrow_first):
    # a 2 mV step lies further from the mean than a 9 mV one, whichever comes first
    steps = [6.0] * (CODES - 1)
    steps[3], steps[27] = (2.0, 9.0) if narrow_first else (9.0, 2.0)
    figures = trim.dac_figures(stepped_dac(steps))
    mean = (6.0 * 29 + 11.0) / 31
    assert figures["dnl_mv"] == pytest.approx(mean - 2.0)
    assert figures["residual_bound_mv"] == pytest.approx(4.5 + mean - 2.0)
    assert figures["step_min_mv"] == pytest.approx(2.0)
    assert figures["step_max_mv"] == pytest.approx(9.0)


def test_falling_step_counts_past_the_mean():
    steps = [6.0] * (CODES - 1)
    steps[15] = -3.0
    figures = trim.dac_figures(stepped_dac(steps))
    assert figures["dnl_mv"] == pytest.approx((6.0 * 30 - 3.0) / 31 + 3.0)
    assert figures["dnl_mv"] > figures["step_max_mv"]


@pytest.mark.parametrize("garble", ["missing", "nan", "inf"])
def test_dac_figures_refuse_garbled_offsets(garble):
    offsets = {code: 6.0 * (code - 15.5) for code in range(CODES)}
    if garble == "missing":
        del offsets[12]
        message = r"^no offset for codes 12$"
    else:
        offsets[12] = float(garble)
        message = r"^an offset is not a finite number$"
    with pytest.raises(trim.TrimError, match=message):
        trim.dac_figures(offsets)


# unit current

@pytest.mark.parametrize("line, expected", [
    ("unit_current = 8.1234e-07", 812.34),
    ("  unit_current   =  1.0e-06\r", 1000.0),
])
def test_unit_current_in_nanoamperes(line, expected):
    text = f"offset_code_16 = 1e-3\n{line}\noffset_code_17 = 2e-3\n"
    assert trim.parse_unit_current(text) == pytest.approx(expected)


GARBLED_UNIT = [
    ("unit_current = 8.1e-O7\n", r"^line 1: unit current is not a number: 8\.1e-O7$"),
    ("unit_current = nan\n", r"^line 1: unit current is nan$"),
    ("unit_current = -8.1e-07\n", r"^line 1: unit current is -8\.1e-07$"),
    ("unit_current = 0\n", r"^line 1: unit current is 0$"),
    ("offset_code_16 = 1e-3\n", r"^0 unit current lines where one was expected$"),
    ("unit_current = 8e-07\nunit_current = 8e-07\n", r"^2 unit current lines where one was expected$"),
]


@pytest.mark.parametrize("text, message", GARBLED_UNIT)
def test_garbled_unit_current_raises(text, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_unit_current(text)


def test_dac_deck_probes_one_unit(tmp_path):
    text = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT, probe=True)
    lines = text.splitlines()
    assert ".subckt trim_unit_probe main replica bit nbias vdd vss" in lines
    assert ".ends trim_unit_probe" in lines
    assert "xprobe probe probe vdd ibias vdd vss trim_unit_probe" in lines
    assert "eprobe probe vss iin vss 1" in lines
    index = lines.index(f"print offset_code_{trim.PROBE_CODE}")
    assert lines[index + 1:index + 3] == ["let unit_current = -i(eprobe)", "print unit_current"]
    assert sum(line == "print unit_current" for line in lines) == 1
    assert sorted(alter_blocks(text)) == list(range(CODES))


def test_trim_deck_has_no_probe(tmp_path):
    text = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT)
    assert "trim_unit_probe" not in text
    assert "unit_current" not in text


def test_probe_needs_the_unit_subcircuit(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / trim.UNIT).write_text("* no cell here\n")
    with pytest.raises(trim.TrimError, match=r"holds no single trim_unit subcircuit"):
        trim.unit_probe(tmp_path)


def tolerance_log(nominal, scale):
    """the nominal session's offsets again at each end of the tolerance, scaled by scale[current]"""
    lines = []
    for current in trim.TOLERANCE_CURRENTS:
        for code, millivolts in sorted(trim.parse_session(nominal).items()):
            lines.append(f"offset_{current}ua_code_{code} = {millivolts * scale[current] / 1e3:.6e}")
    return "\n".join(lines) + "\n"


def test_main_prints_dac_figures(monkeypatch, tmp_path, capsys):
    set_environment(monkeypatch, tmp_path)
    nominal = (CASES / "trim_session.log").read_text()
    log = nominal + "unit_current = 8.1234e-07\n" + tolerance_log(nominal, {95: 0.95, 105: 1.05})
    monkeypatch.setattr(trim, "run", lambda run_dir: log)

    assert trim.main(["--dac"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "span_mv = 38.7500",
        "step_min_mv = 2.5000",
        "step_max_mv = 2.5000",
        "offset_mid_mv = -18.6500",
        "dnl_mv = 0.0000",
        "residual_bound_mv = 1.2500",
        "unit_current_na = 812.34",
        "span_95ua_mv = 36.8125",
        "residual_bound_95ua_mv = 1.1875",
        "span_105ua_mv = 40.6875",
        "residual_bound_105ua_mv = 1.3125",
    ]
    assert "trim_unit_probe" in (tmp_path / "trim.sp").read_text()


def test_main_fails_when_a_tolerance_end_lacks_a_code(monkeypatch, tmp_path, capsys):
    set_environment(monkeypatch, tmp_path)
    nominal = (CASES / "trim_session.log").read_text()
    extra = "\n".join(line for line in tolerance_log(nominal, {95: 1.0, 105: 1.0}).splitlines()
                      if not line.startswith("offset_105ua_code_7 "))
    monkeypatch.setattr(trim, "run", lambda run_dir: nominal + "unit_current = 8.1e-07\n" + extra)

    assert trim.main(["--dac"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["samlux.trim: no offset at 105 uA for codes 7"]


def test_tolerance_offsets_are_not_read_as_nominal():
    nominal = (CASES / "trim_session.log").read_text()
    shifted = tolerance_log(nominal, {95: 2.0, 105: 3.0})
    assert trim.parse_session(nominal + shifted) == trim.parse_session(nominal)
    assert trim.parse_session(nominal + shifted, 95) == pytest.approx(
        {code: 2.0 * value for code, value in trim.parse_session(nominal).items()})


def test_dac_deck_steps_the_bench_current(tmp_path):
    lines = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT, probe=True).splitlines()
    assert [line for line in lines if line.startswith("alter ibias")] == ["alter ibias dc = 95u", "alter ibias dc = 105u"]
    assert lines.index("alter ibias dc = 95u") > lines.index(f"print offset_code_{CODES - 1}")
    assert sum(line == "op" for line in lines) == 3 * CODES
    assert "print offset_105ua_code_31" in lines


def test_trim_deck_keeps_the_nominal_bench_current(tmp_path):
    lines = trim.deck(tmp_path / "corner.spice", tmp_path / "samlux.spice", ROOT).splitlines()
    assert not any(line.startswith("alter ibias") for line in lines)


def test_main_fails_without_unit_current(monkeypatch, tmp_path, capsys):
    set_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(trim, "run", lambda run_dir: (CASES / "trim_session.log").read_text())

    assert trim.main(["--dac"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == ["samlux.trim: 0 unit current lines where one was expected"]
