"""Strobe figures of the clockgen deck, read from the waveform it wrote."""
import os
import sys

from kauvet import clockgen
from kauvet.measure import MeasureError
from kauvet.spice import read_table

TCLK = 3.90625e-6

table = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clockgen.dat"))
table["time"] = table.pop(next(iter(table)))
try:
    found = clockgen.figures(table, TCLK)
except MeasureError as error:
    sys.exit(f"clockgen: {error}")
for name, number in found.items():
    print(f"{name} = {number:.6g}")
