from pathlib import Path

import pytest

from samlux import coupling, crossings

CASES = Path(__file__).resolve().parent / "cases"
DECK = f"* eye\n{coupling.FIXTURE_LINE}\nxload a b\n.end\n"


def test_override_follows_the_fixture():
    lines = coupling.deck_with_coupling(DECK, "300p").splitlines()
    assert lines.index(".param far_coupling = 300p") == lines.index(coupling.FIXTURE_LINE) + 1


@pytest.mark.parametrize("deck", [DECK.replace(coupling.FIXTURE_LINE, "* none"), DECK + coupling.FIXTURE_LINE])
def test_deck_without_one_fixture_fails(deck):
    with pytest.raises(crossings.CrossingError, match="exactly once"):
        coupling.deck_with_coupling(deck, "300p")


def test_committed_eye_deck_takes_the_override():
    text = coupling.deck_with_coupling(coupling.EYE_DECK.read_text(), "100p")
    assert ".param far_coupling = 100p" in text


def test_far_end_defines_the_coupling_it_uses():
    far_end = Path("benches/lib/far_end.spice").read_text()
    assert ".param far_coupling = 1n" in far_end
    assert "{far_coupling}" in far_end


def test_config_gives_each_coupling_a_bench_and_a_row():
    text = coupling.config_text(["100p", "300p"])
    assert 'figure = "eye_100p.eye_height_mv"' in text
    assert 'name = "eye_300p"' in text
    assert text.count("[[spec]]") == 2


def test_reads_the_row_figure():
    assert coupling.eye_height(CASES / "coupling_values.csv", "eye_height_300p") == pytest.approx(57.613)


@pytest.mark.parametrize("name, row, message", [
    ("coupling_values.csv", "eye_height_100p", "0 rows"),
    ("coupling_values_garbled.csv", "eye_height_300p", "no figure"),
    ("no_such_values.csv", "eye_height_300p", "cannot read"),
])
def test_missing_or_garbled_figure_fails(name, row, message):
    with pytest.raises(crossings.CrossingError, match=message):
        coupling.eye_height(CASES / name, row)
