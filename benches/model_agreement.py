"""Model agreement bench: block simulations, one transistor run from reset with a forced trim word, the model."""
import os
import sys
from pathlib import Path

import numpy as np

from kauvet import blocks, measure, model, modulator
from kauvet.measure import MeasureError
from kauvet.spice import read_table, run_deck

TCLK = 3.90625e-6
CYCLES = 256
CODE = 31
CLOCKS = 268

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
vin = float(os.environ["SIGNOFF_VIN"])
supply = float(os.environ["SIGNOFF_VDD"])
temperature = float(os.environ["SIGNOFF_TEMP"])

# block simulations
try:
    figures = blocks.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root,
                              supply, CODE)
    params = model.Parameters.from_blocks(figures, temperature)
except (blocks.BlockError, model.ModelError) as error:
    sys.exit(f"model_agreement: {error}")

# transistor run
deck = (root / "benches" / "model_agreement.sp").read_text()
deck = (deck.replace("HEADER", os.environ["SIGNOFF_HEADER"])
        .replace("NETLIST", os.environ["SIGNOFF_NETLIST"])
        .replace("ROOT/", f"{root}/")
        .replace("VIN", f"{vin:.6g}")
        .replace("TCLOCKS", str(CLOCKS)))
for bit in range(6):
    deck = deck.replace(f"CODE{bit}", f"{supply if CODE >> bit & 1 else 0.0:.4g}")
run = run_deck(folder, "agreement", deck)
if run.returncode != 0 or not (folder / "agreement.dat").exists():
    sys.exit(f"model_agreement: ngspice failed, see {folder / 'agreement.log'}")

table = read_table(folder / "agreement.dat")
table["time"] = table.pop(next(iter(table)))
try:
    bits = modulator.conversion_bits(table, TCLK, CYCLES)
    transistor_mean = measure.bitstream_mean(bits)
except MeasureError as error:
    sys.exit(f"model_agreement: {error}")

# the model from the same reset state, without noise, as the transistors are silent in transient
model_bits = model.simulate(params, vin, CYCLES)
model_mean = measure.bitstream_mean(model_bits)
print(f"error_pct_fs = {abs(transistor_mean - model_mean) * model.VREF / model.FULL_SCALE * 100:.4g}")
print(f"transistor_mean = {transistor_mean:.6g}")
print(f"model_mean = {model_mean:.6g}")
same = int(np.argmax(bits != model_bits)) if np.any(bits != model_bits) else CYCLES
print(f"matching_bits = {same}")
for name, sequence in (("transistor", bits), ("model", model_bits)):
    print(f"{name} bits: " + "".join("1" if bit > 0 else "0" for bit in sequence), file=sys.stderr)
