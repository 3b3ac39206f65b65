"""Model agreement bench: one whole-modulator transistor run with its own calibration, block
simulations at the word it held, and the model."""
import os
import sys
from pathlib import Path

import numpy as np

from kauvet import blocks, measure, model, modulator
from kauvet.measure import MeasureError
from kauvet.spice import run_deck

TCLK = 3.90625e-6
CYCLES = 256

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
vin = float(os.environ["SIGNOFF_VIN"])
supply = float(os.environ["SIGNOFF_VDD"])
temperature = float(os.environ["SIGNOFF_TEMP"])

# transistor run: the modulator bench's own deck at this input
deck = modulator.deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vin)
run = run_deck(folder, "agreement", deck)
if run.returncode != 0 or not (folder / "modulator.dat").exists():
    sys.exit(f"model_agreement: ngspice failed, see {folder / 'agreement.log'}")

try:
    table = modulator.read(folder / "modulator.dat")
    code = modulator.calibrated_code(table, TCLK)
    bits = modulator.conversion_bits(table, TCLK, CYCLES)
    transistor_mean = measure.bitstream_mean(bits)
except MeasureError as error:
    sys.exit(f"model_agreement: {error}")

# block simulations at the held word
try:
    figures = blocks.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root,
                              supply, code)
    params = model.Parameters.from_blocks(figures, temperature)
except (blocks.BlockError, model.ModelError) as error:
    sys.exit(f"model_agreement: {error}")

# the model from the same reset state, without noise, as the transistors are silent in transient
model_bits = model.simulate(params, vin, CYCLES)
model_mean = measure.bitstream_mean(model_bits)
print(f"error_pct_fs = {abs(transistor_mean - model_mean) * model.VREF / model.FULL_SCALE * 100:.4g}")
print(f"transistor_mean = {transistor_mean:.6g}")
print(f"model_mean = {model_mean:.6g}")
print(f"held_code = {code}")
same = int(np.argmax(bits != model_bits)) if np.any(bits != model_bits) else CYCLES
print(f"matching_bits = {same}")
for name, sequence in (("transistor", bits), ("model", model_bits)):
    print(f"{name} bits: " + "".join("1" if bit > 0 else "0" for bit in sequence), file=sys.stderr)
