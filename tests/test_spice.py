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


def test_run_deck_keeps_its_log(tmp_path):
    deck = "divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.op\n.control\nrun\nlet divided = v(b)\nprint divided\n.endc\n.end\n"
    run = spice.run_deck(tmp_path, "divider", deck)
    assert run.returncode == 0
    log = (tmp_path / "divider.log").read_text()
    assert spice.figures(log)["divided"] == pytest.approx(1.2, rel=1e-6)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_deck_reports_a_broken_deck(tmp_path):
    deck = "broken\n.include nokit_models.spice\nV1 a 0 1.8\nX1 a 0 nothing\n.tran 1n 10n\n.end\n"
    run = spice.run_deck(tmp_path, "broken", deck)
    assert run.returncode != 0
    assert "error" in (tmp_path / "broken.log").read_text().lower()


def test_inline_root_replaces_includes_and_paths(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "top.spice").write_text('.model m d_cosim simulation="$ROOT/build/a.so"\n')
    deck = "title\n.include $ROOT/circuits/top.spice\n.include /elsewhere/x.spice\n"
    text = spice.inline_root(deck, tmp_path)
    assert f'simulation="{tmp_path}/build/a.so"' in text
    assert ".include $ROOT" not in text
    assert ".include /elsewhere/x.spice" in text


def test_inline_root_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.inline_root(".include $ROOT/circuits/none.spice\n", tmp_path)


def test_read_waveform_keeps_the_later_of_a_repeated_instant(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 1\n1 2\n1 3\n2 4\n")
    table = spice.read_waveform(path)
    assert list(table["time"]) == [0, 1, 2] and list(table["v(a)"]) == [1, 3, 4]
    path.write_text("time v(a)\n0 1\n2 2\n1 3\n")
    with pytest.raises(ValueError):
        spice.read_waveform(path)


def test_subckt_devices_reads_nets_and_models():
    text = ("* cells\n.subckt inv a y vdd vss\nXM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n"
            "XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; pull-up\nC1 y vss 1f\n.ends inv\n"
            ".subckt other b\nR9 b 0 1k\n.ends other\n")
    devices = spice.subckt_devices(text, "inv")
    assert devices == {"xm1": ("sky130_fd_pr__nfet_01v8", ("y", "a", "vss", "vss")),
                       "xm2": ("sky130_fd_pr__pfet_01v8", ("y", "a", "vdd", "vdd")),
                       "c1": ("1f", ("y", "vss"))}
    with pytest.raises(ValueError, match="missing"):
        spice.subckt_devices(text, "missing")
    with pytest.raises(ValueError, match="twice"):
        spice.subckt_devices(text.replace("XM2", "XM1"), "inv")
    with pytest.raises(ValueError, match="complete"):
        spice.subckt_devices(text.replace(".ends inv\n", ""), "inv")
