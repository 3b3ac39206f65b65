"""Strobe and chopper figures of the clockgen deck, read from the waveform it wrote."""
import os
import sys

from kauvet import clockgen
from kauvet.spice import read_waveform

TCLK = 3.90625e-6

try:
    table = read_waveform(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clockgen.dat"))
    found = clockgen.figures(table, TCLK)
    found.update(clockgen.chopper_figures(table, TCLK))
except ValueError as error:
    sys.exit(f"clockgen: {error}")
for name, number in found.items():
    print(f"{name} = {number:.6g}")
