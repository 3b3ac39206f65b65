import pytest

from kauvet import spice


def test_values():
    assert spice.value("4.7k") == pytest.approx(4700)
    assert spice.value("3meg") == pytest.approx(3e6)
    assert spice.value("2.5pF") == pytest.approx(2.5e-12)
    assert spice.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        spice.value("k4")


def test_figures_and_lines():
    log = "noise\nx_mv = 1.5\nbad = nan\nstray words\nx_mv = 2\n"
    found = spice.figures(log)
    assert found["x_mv"] == 2
    lines = spice.logical_lines("* title\nR1 a b\n+ 1k ; comment\n")
    assert lines == ["R1 a b 1k"]
