import pytest

from kelvane import deck
from spice import CASES

CASE = CASES / "deck"


def test_includes_are_inlined_relative_to_the_file_that_names_them():
    lines = deck.expand(CASE / "top.sp")
    assert lines[0].startswith("Deck composer case")
    assert ".subckt kept a b" in lines
    assert not any(line.lower().startswith(".include") for line in lines)


def test_netlist_cells_replace_the_deck_copies_whatever_their_case():
    text = deck.compose(CASE / "top.sp", CASE / "header.spice", CASE / "netlist.spice",
                        extra=["cwire0 vdd 0 1f"])
    lines = text.splitlines()
    assert lines[0].startswith("Deck composer case")
    assert lines[1] == f".include {(CASE / 'header.spice').resolve()}"
    assert lines[2] == f".include {(CASE / 'netlist.spice').resolve()}"
    assert lines[3] == "cwire0 vdd 0 1f"
    assert "r1 a b 1k" not in lines
    assert "r1 a b 2k" in lines
    assert lines.index(".control") > lines.index("xdut vdd 0 cell_under_test")


def test_missing_include_and_self_include_fail(tmp_path):
    (tmp_path / "a.sp").write_text("title\n.include nowhere.sp\n")
    with pytest.raises(deck.DeckError, match="cannot read"):
        deck.expand(tmp_path / "a.sp")
    (tmp_path / "b.sp").write_text("title\n.include b.sp\n")
    with pytest.raises(deck.DeckError, match="includes itself"):
        deck.expand(tmp_path / "b.sp")


def test_a_deck_without_a_title_or_a_cell_without_ends_fails(tmp_path):
    (tmp_path / "untitled.sp").write_text(".include x.sp\n")
    (tmp_path / "x.sp").write_text("r1 a 0 1\n")
    with pytest.raises(deck.DeckError, match="no title"):
        deck.compose(tmp_path / "untitled.sp", CASE / "header.spice", CASE / "netlist.spice")
    (tmp_path / "open.sp").write_text("title\n.subckt cell_under_test a b\nr1 a b 1\n")
    with pytest.raises(deck.DeckError, match="no .ends"):
        deck.compose(tmp_path / "open.sp", CASE / "header.spice", CASE / "netlist.spice")


def test_an_empty_netlist_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(deck.DeckError, match="defines no subcircuit"):
        deck.compose(CASE / "top.sp", CASE / "header.spice", tmp_path / "empty.spice")


def test_an_ngspice_error_voids_the_run(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.0" in deck.run(good, tmp_path, "good")
    bad = "divider\nv1 a 0 1\nr1 a b 1k\nx2 b 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(deck.DeckError, match="ngspice run bad failed"):
        deck.run(bad, tmp_path, "bad")
