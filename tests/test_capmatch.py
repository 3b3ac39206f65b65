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


def netlist(femtofarads):
    lines = [".subckt ota1 inp inn outp outn vss"]
    lines += [f"C{index} {net} vss {value}f" for index, (net, value) in enumerate(femtofarads.items())]
    return "\n".join(lines + [".ends", ""])


BALANCED = {"inp": 10, "inn": 10, "g1": 1000, "g2": 1000, "foldp": 300, "foldn": 300,
            "srcp": 40, "srcn": 40, "outp": 500, "outn": 500}


@pytest.mark.parametrize("path, worse, better", [
    ("in", ("inp", "inn"), ("g1", "g2")),
    ("in", ("g1", "g2"), ("inp", "inn")),
    ("fold", ("foldp", "foldn"), ("srcp", "srcn")),
    ("fold", ("srcp", "srcn"), ("foldp", "foldn")),
])
def test_path_takes_its_worse_pair(path, worse, better):
    values = dict(BALANCED)
    # 4 % on the worse pair, larger on its second net, and 1 % on the other, larger on its first
    values[worse[0]] = 0.98 * BALANCED[worse[0]]
    values[worse[1]] = 1.02 * BALANCED[worse[1]]
    values[better[0]] = 1.005 * BALANCED[better[0]]
    values[better[1]] = 0.995 * BALANCED[better[1]]
    totals = capmatch.net_capacitance(netlist(values), "ota1")
    assert capmatch.worst_pct(totals, capmatch.PATHS[path]) == pytest.approx(4.0)
    assert capmatch.mismatch_pct(totals, *better) == pytest.approx(1.0)


def test_paths_name_every_chopper_net():
    assert capmatch.PATHS["in"] == (("inp", "inn"), ("g1", "g2"))
    assert capmatch.PATHS["fold"] == (("foldp", "foldn"), ("srcp", "srcn"))
    assert capmatch.PATHS["out"] == (("outp", "outn"),)
    totals = capmatch.net_capacitance(netlist(BALANCED), "ota1")
    assert all(capmatch.worst_pct(totals, pairs) == 0 for pairs in capmatch.PATHS.values())


@pytest.mark.parametrize("net", ["g2", "srcp"])
def test_missing_chopper_net_fails(net):
    values = {name: value for name, value in BALANCED.items() if name != net}
    totals = capmatch.net_capacitance(netlist(values), "ota1")
    path = "in" if net == "g2" else "fold"
    with pytest.raises(ValueError, match=net):
        capmatch.worst_pct(totals, capmatch.PATHS[path])
