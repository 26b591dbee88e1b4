import pytest

from samlux import plots, prbs
from tests.test_eye import CASES, T, bit_levels, synthetic_run, write_run


def test_eye_diagram_writes_png(tmp_path):
    waveform = tmp_path / "run.txt"
    write_run(waveform, *synthetic_run(0.5 * T, bit_levels()))
    png = tmp_path / "eye.png"
    assert plots.main([str(waveform), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name", ["eye_truncated_row.txt", "eye_nan.txt", "eye_missing_column.txt"])
def test_garbled_waveform_fails(tmp_path, capsys, name):
    png = tmp_path / "eye.png"
    assert plots.main([str(CASES / name), str(png)]) == 1
    assert capsys.readouterr().err.startswith("samlux.plots:")
    assert not png.exists()


def test_missing_waveform_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent.txt"), str(tmp_path / "eye.png")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_pattern_constants_fit_two_periods():
    assert prbs.PATTERN_BITS >= 2 * prbs.PERIOD_BITS
