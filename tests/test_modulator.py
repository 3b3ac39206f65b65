import numpy as np
import pytest

from kauvet import modulator
from kauvet.modulator import TOP
from kauvet.measure import MeasureError

TCLK = 4e-6
VDD = 1.8


def synthetic(code=0b101101, bits_high_share=0.75, out1_excursion=0.3):
    """A waveform table with a known calibration time, held code, bit pattern and swing."""
    time = np.arange(0, 400 * TCLK, TCLK / 40)
    ramp = 10e-6
    vdd = np.clip(time / ramp, 0, 1) * VDD
    clock = np.where((time >= ramp) & (((time - ramp) % TCLK) < TCLK / 2), VDD, 0.0)
    release = ramp + 4 * TCLK
    done = release + 76 * TCLK + TCLK / 8
    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(clk)": clock,
        "v(rst_n)": np.where(time > release, VDD, 0.0),
        "v(cal_done)": np.where(time > done, VDD, 0.0),
        "v(vrefp)": np.full_like(time, 1.35),
        "v(vrefn)": np.full_like(time, 0.45),
        f"v({TOP}vcmo)": vdd / 2,
    }
    # bitstream: three ones in every four clocks, changing at the falling clock edge
    cycle = np.floor((time - ramp - TCLK / 2) / TCLK).astype(int)
    pattern = np.where(cycle % 4 < 4 * bits_high_share, VDD, 0.0)
    table["v(bitstream)"] = pattern
    for bit in range(6):
        table[f"v({TOP}trim{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    common = vdd / 2 + 0.2 * np.exp(-time / 20e-6)
    wiggle = out1_excursion * np.sin(2 * np.pi * time / (50 * TCLK)) * (time > done)
    table[f"v({TOP}out1p)"] = common + wiggle
    table[f"v({TOP}out1n)"] = common - wiggle
    table[f"v({TOP}out2p)"] = common
    table[f"v({TOP}out2n)"] = common
    return table


def test_known_figures():
    table = synthetic()
    assert modulator.cal_clocks(table, TCLK) == pytest.approx(76.125, abs=0.05)
    assert modulator.held_code(table) == 0b101101
    # mean 0.5 of +/-1 bits times 0.9 V is 0.45 V, against a 0.4 V input
    assert modulator.convert_error_mv(table, TCLK, 0.4) == pytest.approx(50, abs=0.01)
    assert modulator.convert_error_mv(table, TCLK, 0.45) == pytest.approx(0, abs=0.01)
    assert modulator.out1_peak_mv(table) == pytest.approx(300, rel=0.01)
    # the common mode decays from 200 mV above target, inside 50 mV after 20 us ln 4
    expected = (20e-6 * np.log(4) - 10e-6) / TCLK
    assert modulator.startup_clocks(table, TCLK) == pytest.approx(expected, abs=0.05)


def test_code_bit_order():
    assert modulator.held_code(synthetic(code=0b000001)) == 1
    assert modulator.held_code(synthetic(code=0b100000)) == 32


def test_figures_are_independent():
    table = synthetic()
    del table[f"v({TOP}trim3)"]
    table["v(cal_done)"] = np.zeros_like(table["time"])
    found, failed = modulator.figures(table, TCLK, 0.4)
    assert "held_code" in failed and "convert_error_mv" in failed and "cal_clocks" in failed
    assert "startup_clocks" in found


def test_short_record_fails():
    table = synthetic()
    with pytest.raises(MeasureError):
        modulator.convert_error_mv(table, TCLK, 0.4, cycles=400)


def test_late_bit_changes():
    table = synthetic()
    assert modulator.late_bit_changes(table, TCLK) == 0

    # two decisions that flip early in the following phase 1 and stay flipped
    time = table["time"]
    done = modulator.calibration_done(table)
    edges = modulator.clock_edges(table, done, rising=False)
    bits = table["v(bitstream)"].copy()
    for edge in edges[[10, 40]]:
        flipped = (time > edge + 0.55 * TCLK) & (time < edge + TCLK)
        bits[flipped] = VDD - bits[flipped]
    table["v(bitstream)"] = bits
    assert modulator.late_bit_changes(table, TCLK) == 2

    # a flip early in phase 2, after the strobe has ended, counts too
    for edge in edges[[20]]:
        flipped = (time > edge + 0.05 * TCLK) & (time < edge + TCLK)
        bits[flipped] = VDD - bits[flipped]
    table["v(bitstream)"] = bits
    assert modulator.late_bit_changes(table, TCLK) == 3


def test_error_split_on_an_ideal_loop():
    # first-order loop with a1 = b1 = 0.25 in place of the OTA outputs, bit as 0/1
    table = synthetic()
    time = table["time"]
    done = modulator.calibration_done(table)
    edges = modulator.clock_edges(table, done, rising=False)
    vin, vref = 0.4, 0.9
    state, states, levels = 0.0, [], []
    for _ in edges:
        bit = 1 if state > 0 else 0
        states.append(state)
        levels.append(bit)
        state += 0.25 * vin + 0.25 * vref - 0.5 * vref * bit
    out1 = np.interp(time, edges - TCLK / 8, states)
    table[f"v({TOP}out1p)"] = 0.9 + out1 / 2
    table[f"v({TOP}out1n)"] = 0.9 - out1 / 2
    bitstream = np.zeros_like(time)
    for edge, bit in zip(edges, levels):
        bitstream[(time >= edge) & (time < edge + TCLK)] = VDD * bit
    table["v(bitstream)"] = bitstream

    parts = modulator.error_split(table, TCLK, vin)
    assert parts["circuit_error_mv"] == pytest.approx(0, abs=1e-6)
    assert parts["dac_share_error_pct"] == pytest.approx(0, abs=1e-6)
    assert parts["error_mv"] == pytest.approx(parts["end_state_mv"], abs=1e-9)


def test_deck_sets_the_input_and_the_length(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "top.spice").write_text("* top\n")
    (tmp_path / "benches" / "modulator.sp").write_text(
        "title\n.include $ROOT/circuits/top.spice\n.param vin=0.4\n.param tstop={tramp+344*tclk}\n")
    text = modulator.deck(tmp_path, "/h.spice", "/n.spice", -0.4, clocks=86)
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert ".param vin=-0.4" in lines and ".param tstop={tramp+86*tclk}" in lines
    assert "* top" in lines
    assert ".param tstop={tramp+344*tclk}" in modulator.deck(tmp_path, "/h", "/n", 0.0).splitlines()


def test_deck_fails_when_the_bench_changed(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "modulator.sp").write_text("title\n.param vin=0.3\n")
    with pytest.raises(ValueError):
        modulator.deck(tmp_path, "/h", "/n", 0.0)


def test_read_drops_repeated_instants(tmp_path):
    path = tmp_path / "modulator.dat"
    path.write_text("time v(a)\n0 1\n1 2\n1 3\n2 4\n")
    table = modulator.read(path)
    assert list(table["time"]) == [0, 1, 2]
    assert list(table["v(a)"]) == [1, 3, 4]
    path.write_text("time v(a)\n0 1\n2 2\n1 3\n")
    with pytest.raises(MeasureError):
        modulator.read(path)
    path.write_text("time v(a)\n0 1\n2\n")
    with pytest.raises(ValueError):
        modulator.read(path)


def with_search(table, words):
    """The trim bits of a synthetic table stepping through words, one word every seven clocks
    from reset release, as the product's search does, and holding the last one."""
    time = table["time"]
    release = modulator.reset_release(table)
    step = np.clip(np.floor((time - release - 30 * TCLK) / (7 * TCLK)).astype(int), 0, len(words) - 1)
    word = np.asarray(words)[step]
    for bit in range(6):
        table[f"v({TOP}trim{bit})"] = np.where(word >> bit & 1, VDD, 0.0)
    return table


def test_search_code_follows_the_search():
    table = with_search(synthetic(), [32, 48, 40, 44, 46, 45, 45])
    assert modulator.search_code(table, TCLK) == 45
    assert modulator.held_code(table) == 45


def test_search_code_fails_on_a_lost_output():
    # bit 4 set by the first decision never reached the circuit
    table = with_search(synthetic(), [32, 0, 8, 12, 8, 9, 9])
    with pytest.raises(MeasureError, match="lost"):
        modulator.search_code(table, TCLK)
    found, failed = modulator.figures(table, TCLK, 0.4)
    assert "search_code" in failed and found["held_code"] == 9


def test_calibrated_code_needs_the_search_to_end_on_the_held_word():
    table = with_search(synthetic(), [32, 48, 40, 44, 46, 45, 45])
    assert modulator.calibrated_code(table, TCLK) == 45
    # the held word changed after cal_done, away from the word the search ended on
    after = table["time"] > modulator.calibration_done(table) + 10 * TCLK
    table[f"v({TOP}trim1)"] = np.where(after, VDD, table[f"v({TOP}trim1)"])
    with pytest.raises(MeasureError, match="did not end on"):
        modulator.calibrated_code(table, TCLK)


def _chopped(table, chop_fall=None):
    """Adds chop and a chopper that changes a tenth of a clock after each rising edge from the first
    whole clock after cal_done, and, if chop_fall is given, returns to state A there and stays."""
    time = table["time"]
    ramp = 10e-6
    first = ramp + 81 * TCLK
    clocks = np.floor((time - first - 0.1 * TCLK) / TCLK)
    chb = np.where((time > first + 0.1 * TCLK) & (clocks % 2 == 0), VDD, 0.0)
    chop = np.full_like(time, VDD)
    if chop_fall is not None:
        chop[time > chop_fall] = 0.0
        chb[time > chop_fall] = 0.0
    table["v(chop)"] = chop
    table[f"v({TOP}chb)"] = chb
    return table


def test_chopper_that_changes_once_a_clock_misses_nothing():
    assert modulator.chopper_misses(_chopped(synthetic()), TCLK) == 0


def test_chopper_that_changes_twice_in_one_clock_misses_it():
    table = _chopped(synthetic())
    time = table["time"]
    start = 10e-6 + 120 * TCLK
    inside = (time > start + 0.5 * TCLK) & (time < start + 0.6 * TCLK)
    table[f"v({TOP}chb)"][inside] = VDD - table[f"v({TOP}chb)"][inside]
    assert modulator.chopper_misses(table, TCLK) == 1


def test_chopper_that_stops_misses_every_clock_after():
    table = _chopped(synthetic())
    time = table["time"]
    stop = 10e-6 + 300 * TCLK + TCLK / 2
    table[f"v({TOP}chb)"][time > stop] = 0.0
    # the record ends 397.5 clocks after the ramp: whole clocks from the rise at 301 to the one at 397
    assert modulator.chopper_misses(table, TCLK) == 96


def _raise_chb(table, first, last):
    """chb high from first to last clocks after the ramp, a chopper change that is not due."""
    time = table["time"]
    window = (time > 10e-6 + first * TCLK) & (time < 10e-6 + last * TCLK)
    table[f"v({TOP}chb)"][window] = VDD


def test_chopper_idle_while_chop_is_low():
    table = _chopped(synthetic(), chop_fall=10e-6 + 200.25 * TCLK)
    assert modulator.chopper_misses(table, TCLK) == 0
    table["v(chop)"][:] = 0.0
    table[f"v({TOP}chb)"][:] = 0.0
    assert modulator.chopper_misses(table, TCLK) == 0
    _raise_chb(table, 150.3, 150.6)
    assert modulator.chopper_misses(table, TCLK) == 1


def test_chopper_that_moves_before_its_release_is_caught():
    table = _chopped(synthetic())
    _raise_chb(table, 80.5, 80.7)
    assert modulator.chopper_misses(table, TCLK) == 1


def test_chopper_without_its_waveform_fails():
    table = _chopped(synthetic())
    del table[f"v({TOP}chb)"]
    with pytest.raises(MeasureError):
        modulator.chopper_misses(table, TCLK)
    found, failed = modulator.figures(table, TCLK, 0.4)
    assert "chop_missed" in failed
