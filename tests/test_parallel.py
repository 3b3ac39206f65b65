import os
import shutil
from pathlib import Path

import pytest

from kauvet import parallel
from kauvet.spice import logical_lines, run_deck

CASES = Path(__file__).parent / "cases"


def lines_of(text):
    return {line.split()[0]: line.split() for line in logical_lines(text)}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_equal_units_merge_into_one():
    text, units, devices = parallel.merge((CASES / "parallel_units.spice").read_text())
    assert (units, devices) == (7, 4)
    found = lines_of(text)
    assert set(found) == {".subckt", "X0", "X3", "X4", "X6", "C0", "C1", ".ends"}
    merged = params(found["X0"])
    assert merged["m"] == merged["mult"] == "3"
    # the means of the three units, so that m times them is their sum
    assert float(merged["ad"]) == pytest.approx((0.29 + 0.58 + 0.29) / 3)
    assert float(merged["as"]) == pytest.approx((0.58 + 0.29 + 0.29) / 3)
    assert float(merged["pd"]) == pytest.approx((2.58 + 4.58 + 2.58) / 3)
    assert (merged["w"], merged["l"]) == ("1", "8")
    assert found["X0"][1:6] == ["d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]


def test_single_units_and_wiring_are_kept_as_they_are():
    text, _, _ = parallel.merge((CASES / "parallel_units.spice").read_text())
    found = lines_of(text)
    # drain and source the other way round: not merged
    assert "m" not in params(found["X3"]) and found["X3"][1:4] == ["s", "g", "d"]
    assert "m" not in params(found["X4"])
    # a dummy with its gate on another net is not inert, and stays
    assert found["X6"][1:5] == ["vdd", "vss", "vdd", "vss"]
    assert found["C0"] == ["C0", "d", "vss", "1.5f"]
    assert found["C1"] == ["C1", "g", "s", "0.25f"]


def test_merged_device_carries_the_units_current(tmp_path):
    """Three units against their merged device, in ngspice at the kit's typical corner: equal
    drain currents, and three times one unit's, so a lost or doubled multiplier fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.exists(), f"no kit models at {kit}"
    units = ("X1 d g 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8\n"
             "X2 d g 0 0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=8\n"
             "X3 d g 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=8\n")
    merged, _, devices = parallel.merge(f".subckt u d g\n{units}.ends\n")
    assert devices == 1
    single = units.splitlines()[0].replace("X1 d", "X9 d1")
    deck = (f"* merged units\n.lib {kit} tt\n.param MC_MM_SWITCH=0\n"
            f".subckt u d g\n{units}.ends\n" + merged.replace(".subckt u ", ".subckt um ")
            + f"Vg g 0 0.9\nVa a 0 1.2\nVb b 0 1.2\nVc d1 0 1.2\nXa a g u\nXb b g um\n{single}\n"
            + ".control\nop\nprint i(va) i(vb) i(vc)\n.endc\n.end\n")
    run = run_deck(tmp_path, "merged", deck)
    currents = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("i(") and words[1] == "=":
            currents[words[0]] = float(words[2])
    assert set(currents) == {"i(va)", "i(vb)", "i(vc)"}, run.stdout + run.stderr
    assert currents["i(va)"] < -1e-7
    assert currents["i(vb)"] == pytest.approx(currents["i(va)"], rel=1e-9)
    assert currents["i(vb)"] == pytest.approx(3 * currents["i(vc)"], rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (".subckt a d g\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=8\n.ends\n", "no ad, as, pd, ps"),
    (".subckt a d g\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8 m=2\n.ends\n",
     "already has a multiplier"),
    (".subckt a d g\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=two as=0.29 ps=2.58 w=1 l=8\n.ends\n",
     "not a SPICE number"),
    (".subckt a d g\nX0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8\n", "no .ends"),
    (".subckt a d g\nC0 d g 1f\n.ends\n", "no kit transistor"),
    ("", "no kit transistor"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        parallel.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
