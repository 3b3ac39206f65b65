from pathlib import Path

import pytest

from kauvet import capmatch

CASES = Path(__file__).parent / "cases"


def test_sums_of_known_netlist():
    totals = capmatch.net_capacitance((CASES / "ota1_extracted_small.spice").read_text(), "ota1")
    assert totals["inp"] == pytest.approx(10.5e-15)
    assert totals["inn"] == pytest.approx(10.55e-15)
    assert capmatch.mismatch_pct(totals, "inp", "inn") == pytest.approx(0.05 / 10.525 * 100)
    # the order of the pair does not change the figure
    assert capmatch.mismatch_pct(totals, "foldn", "foldp") == capmatch.mismatch_pct(totals, "foldp", "foldn")
    assert capmatch.mismatch_pct(totals, "foldp", "foldn") == pytest.approx(1 / 20.5 * 100)


def test_schematic_netlist_fails_clearly():
    totals = capmatch.net_capacitance((CASES / "ota1_schematic_small.spice").read_text(), "ota1")
    with pytest.raises(ValueError, match="no extracted capacitance"):
        capmatch.mismatch_pct(totals, "inp", "inn")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        capmatch.net_capacitance("C1 a b tenfemto\n")
