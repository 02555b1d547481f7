from pathlib import Path

import pytest

from benches.tone import search_netlist

CASES = Path(__file__).parent / "cases"
CORE = (CASES / "tone_core.spice").read_text()


def test_schematic_core_is_not_drawn():
    text, drawn = search_netlist((CASES / "tone_cells_schematic.spice").read_text(), CORE)
    assert not drawn
    assert text.count(".subckt locsine_tvt") == 1
    assert ".subckt locsine_buffer" in text


def test_extracted_core_is_replaced_for_the_search():
    given = (CASES / "tone_cells_extracted.spice").read_text()
    text, drawn = search_netlist(given, CORE)
    assert drawn
    assert text.count(".subckt locsine_tvt") == 1
    assert "C0 outp vss 41.3f" not in text
    assert "xmp outn inp sp sp" in text
    assert "xmsp outp vbpb vdd vdd" in text


def test_one_changed_device_counts_as_drawn():
    given = (CASES / "tone_cells_schematic.spice").read_text().replace("l=30.7e-6", "l=30.8e-6")
    assert search_netlist(given, CORE)[1]


def test_missing_core_fails():
    given = (CASES / "tone_cells_schematic.spice").read_text()
    without = given[:given.index(".subckt locsine_tvt")] + given[given.index("* locsine_buffer"):]
    with pytest.raises(SystemExit, match="no .subckt locsine_tvt"):
        search_netlist(without, CORE)
    with pytest.raises(SystemExit, match="has no .ends"):
        search_netlist(given.replace(".ends locsine_tvt", ""), CORE)
