"""Offset bench: runs the product's calibration, then the nulling servo at the held word in both
modes and at three more codes."""
import os
import sys
from pathlib import Path

import numpy as np

from kauvet import measure, offset
from kauvet.spice import read_table, run_deck

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
deck = (root / "benches" / "offset.sp").read_text()
deck = (deck.replace("HEADER", os.environ["SIGNOFF_HEADER"])
        .replace("NETLIST", os.environ["SIGNOFF_NETLIST"])
        .replace("ROOT/", f"{root}/")
        .replace("TEND", f"{offset.END:.9g}")
        .replace("SEGCLOCKS", str(offset.SEGMENT_CLOCKS)))
run = run_deck(folder, "offset", deck)
if run.returncode != 0 or not (folder / "offset.dat").exists():
    sys.exit(f"offset: ngspice failed, see {folder / 'offset.log'}")

table = read_table(folder / "offset.dat")
time = table.pop(next(iter(table)))
supply = float(os.environ["SIGNOFF_VDD"])
try:
    done = measure.first_crossing(time, table["v(cal_done)"], supply / 2)
    if done > offset.START:
        raise ValueError(f"calibration ended at {done * 1e6:.1f} us, after the bench took over")
    read_at = offset.START + offset.SEGMENT - offset.TCLK
    code = offset.code_from_levels([float(np.interp(read_at, time, table[f"v(xa.trim{bit})"]))
                                    for bit in range(5, -1, -1)], supply)
    trims = [table[f"v(xa.trim{bit})"] for bit in range(5, -1, -1)]
    if offset.search_word(time, trims, done, supply) != code:
        raise ValueError("the circuit holds a word that its search did not end on")
    pulses, stuck, short = offset.chopper_states(time, table["v(xa.chb)"], supply)
    if pulses < offset.SEGMENT_CLOCKS // 2 - 1:
        raise ValueError(f"the chopper took state B {pulses} times in a segment of {offset.SEGMENT_CLOCKS} clocks")
    if stuck:
        raise ValueError("the chopper was in state B while chop was low")
    if short:
        raise ValueError(f"the chopper left state B within the clock {short} times")
    results = offset.figures(offset.segment_offsets_mv(time, table["gates"]))
except ValueError as error:
    sys.exit(f"offset: {error}")
print(f"held_code = {code:.0f}")
print(f"chopper_pulses = {pulses}")
for name, number in results.items():
    print(f"{name} = {number:.5g}")
