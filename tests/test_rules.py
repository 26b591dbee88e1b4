import klayout.db as db
import pytest

from layout import rules


def write(tmp_path, boxes, name="case.gds", top="case"):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, *corners in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return path


def nmos_area(x, y, length=2.0):
    return (1, 0, x, y, x + length, y + 1.0)


def tie(x, y):
    return [(1, 0, x, y, x + 1.0, y + 1.0), (14, 0, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


def violations(path):
    return rules.check(path)


# LU.b

def test_latchup_near_tie_passes(tmp_path):
    assert violations(write(tmp_path, [nmos_area(0, 0), *tie(-18.5, 0)])) == []


def test_latchup_far_end_fails(tmp_path):
    # the area runs from 1 um to 21 um beyond the tie, so its last micrometre is out of reach
    found = violations(write(tmp_path, [nmos_area(0, 0, length=20.0), *tie(-2.0, 0)]))
    assert len(found) == 1 and found[0].startswith("LU.b")
    assert "(19.000, 0.000) to (20.000, 1.000)" in found[0]


@pytest.mark.parametrize("gap, failing", [(19.4, False), (20.6, True)])
def test_latchup_threshold(tmp_path, gap, failing):
    # tie right edge at 0, area from gap on
    found = violations(write(tmp_path, [nmos_area(gap, 0, length=0.5), *tie(-1.0, 0)]))
    assert bool(found) is failing


def test_latchup_no_tie_fails(tmp_path):
    found = violations(write(tmp_path, [nmos_area(0, 0)]))
    assert len(found) == 1 and "LU.b" in found[0]


def test_latchup_ignores_n_area_in_well(tmp_path):
    assert violations(write(tmp_path, [nmos_area(0, 0), (31, 0, -1, -1, 3, 2), *tie(-50, 0)])) == []


def test_latchup_tie_in_well_does_not_count(tmp_path):
    found = violations(write(tmp_path, [nmos_area(0, 0), *tie(-3, 0), (31, 0, -4, -1, -1.5, 2)]))
    assert len(found) == 1


def test_farthest_tie_distance(tmp_path):
    # the area's far corner is 10 um right of the tie and level with it
    path = write(tmp_path, [nmos_area(2.0, 0, length=8.0), *tie(-1.0, 0)])
    layout, cell = rules.load(path)
    assert rules.farthest_tie(layout, cell) == pytest.approx(10.0, abs=0.06)


def test_farthest_tie_none_without_n_area(tmp_path):
    layout, cell = rules.load(write(tmp_path, tie(0, 0)))
    assert rules.farthest_tie(layout, cell) is None


# wide-metal spacing

@pytest.mark.parametrize("layer, width, space, failing", [
    (8, 0.5, 0.20, True),     # M1.e, wide line, 0.20 um is legal for M1.b only
    (8, 0.5, 0.22, False),
    (8, 0.3, 0.20, False),    # exactly 0.3 um is not wider than 0.3 um
    (10, 0.4, 0.23, True),    # Mn.e on Metal2
    (10, 0.4, 0.24, False),
    (67, 0.4, 0.23, True),    # Mn.e on Metal5
    (30, 0.39, 0.22, False),  # 0.39 um is not wider than 0.39 um
])
def test_wide_space(tmp_path, layer, width, space, failing):
    boxes = [(layer, 0, 0, 0, 5.0, width), (layer, 0, 0, width + space, 5.0, width + space + 0.2)]
    found = violations(write(tmp_path, boxes))
    assert bool(found) is failing, found
    if failing:
        assert f"{space:.3f} um" in found[0]


def test_wide_space_short_run_passes(tmp_path):
    boxes = [(8, 0, 0, 0, 5.0, 0.5), (8, 0, 1.0, 0.7, 1.9, 0.9)]
    assert violations(write(tmp_path, boxes)) == []


def test_wide_space_long_run_fails(tmp_path):
    boxes = [(8, 0, 0, 0, 5.0, 0.5), (8, 0, 1.0, 0.7, 2.1, 0.9)]
    found = violations(write(tmp_path, boxes))
    assert len(found) == 1 and found[0].startswith("M1.e")


def test_wide_space_order_does_not_matter(tmp_path):
    # the narrow line below the wide one, then above it
    below = [(10, 0, 0, -0.43, 5.0, -0.23), (10, 0, 0, 0, 5.0, 0.5)]
    above = [(10, 0, 0, 0, 5.0, 0.5), (10, 0, 0, 0.73, 5.0, 0.93)]
    assert len(violations(write(tmp_path, below, "below.gds"))) == 1
    assert len(violations(write(tmp_path, above, "above.gds"))) == 1


@pytest.mark.parametrize("space, run, failing", [(0.5, 12.0, True), (0.6, 12.0, False), (0.5, 9.0, False)])
def test_very_wide_space(tmp_path, space, run, failing):
    boxes = [(30, 0, 0, 0, 12.0, 12.0), (30, 0, 0, 12.0 + space, run, 12.0 + space + 0.3)]
    found = [line for line in violations(write(tmp_path, boxes)) if line.startswith("Mn.f")]
    assert bool(found) is failing


@pytest.mark.parametrize("width, space, run, failing", [
    (6.0, 4.9, 60.0, True),
    (6.0, 5.0, 60.0, False),
    (6.0, 4.9, 40.0, False),
    (4.0, 4.9, 60.0, False),
])
def test_top_metal_space(tmp_path, width, space, run, failing):
    boxes = [(134, 0, 0, 0, 60.0, width), (134, 0, 0, width + space, run, width + space + 2.0)]
    found = violations(write(tmp_path, boxes))
    assert bool(found) is failing, found
    if failing:
        assert found[0].startswith("TM2.bR")


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    assert rules.main([str(path)]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 2
    assert rules.main([str(path), "--cell", "one"]) == 0


def test_violation_sets_exit_code(tmp_path, capsys):
    path = write(tmp_path, [nmos_area(0, 0)])
    assert rules.main([str(path)]) == 1
    assert "LU.b" in capsys.readouterr().out
