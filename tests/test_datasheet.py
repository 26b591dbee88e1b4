import pytest

from samlux import datasheet

CORNERS = ["typ", "fast_cold"]


def entries(pairs):
    return [{"row": "offset_trimmed", "where": where, "value": value, "unit": "mV", "netlist": "schematic"}
            for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_at_each_corner_in_either_order(order):
    samples = [("typ sample 1", "3.3"), ("typ sample 2", "0.5"), ("fast_cold sample 1", "1.0"),
               ("fast_cold sample 2", "3.97")][::order]
    assert datasheet.per_corner(entries(samples), CORNERS, True) == {"typ": 3.3, "fast_cold": 3.97}
    assert datasheet.per_corner(entries(samples), CORNERS, False) == {"typ": 0.5, "fast_cold": 1.0}


def test_corner_rows_and_unknown_places():
    found = datasheet.per_corner(entries([("typ", "62.4"), ("crossing", "1.0"), ("fast_cold", "")]), CORNERS, False)
    assert found == {"typ": 62.4}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_printed_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tzbw_error_pct = 2.3x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log)


def test_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tzbw_error_pct = 2.3331\nnote\nmodel_bw_ghz = 1.9728\n")
    assert datasheet.printed(log) == {"tzbw_error_pct": 2.3331, "model_bw_ghz": 1.9728}


def test_table_columns_line_up():
    text = datasheet.table(["Row", "typ"], [["noise", "0.2861"], ["s22", "-17.71"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "===== ======"
    assert lines[3] == "noise 0.2861"
