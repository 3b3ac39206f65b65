"""Figures of the modulator deck, read from the waveform it wrote."""
import os
import sys

from kauvet import modulator
from kauvet.measure import MeasureError

TCLK = 3.90625e-6
VIN = 0.4

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modulator.dat")
try:
    table = modulator.read(path)
except MeasureError as error:
    sys.exit(f"modulator: {error}")
found, failed = modulator.figures(table, TCLK, VIN)
# a search that the circuit did not follow (a logic output lost on its way) leaves no figure standing
try:
    modulator.calibrated_code(table, TCLK)
except MeasureError as error:
    sys.exit(f"modulator: {error}")
for name, number in found.items():
    print(f"{name} = {number:.6g}")
for name, reason in failed.items():
    print(f"not measured: {name}: {reason}", file=sys.stderr)
