"""SNDR bench: calibration on transistors, block simulations at the held word, then the model with
a -3 dBFS sine in both modes."""
import json
import os
import sys
from pathlib import Path

import numpy as np

from kauvet import blocks, model, modulator, spectrum
from kauvet.measure import MeasureError
from kauvet.spice import run_deck

CALIBRATION_CLOCKS = 86
TCLK = 3.90625e-6
COUNT = 2 ** 19
SETTLE = 1024
LEVEL_DBFS = -3.0
BAND = (0.5, 250.0)
SEED = 11

folder = Path(os.environ["SIGNOFF_DIR"])
temperature = float(os.environ["SIGNOFF_TEMP"])
header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
# the word that calibration holds at this corner, from the modulator deck cut after cal_done
run = run_deck(folder, "calibration", modulator.deck(Path.cwd(), header, netlist, 0.0, CALIBRATION_CLOCKS))
if run.returncode != 0 or not (folder / "modulator.dat").exists():
    sys.exit(f"sndr: ngspice failed, see {folder / 'calibration.log'}")
try:
    table = modulator.read(folder / "modulator.dat")
    modulator.calibration_done(table)
    code = modulator.calibrated_code(table, TCLK)
except MeasureError as error:
    sys.exit(f"sndr: {error}")
print(f"held_code = {code}")

try:
    figures = blocks.simulate(folder, header, netlist, Path.cwd(), float(os.environ["SIGNOFF_VDD"]), code)
    params = model.Parameters.from_blocks(figures, temperature)
except (blocks.BlockError, model.ModelError) as error:
    sys.exit(f"sndr: {error}")

# kept in the run folder for the records that `make linearity` and `make spectrum` make
saved = {name: np.asarray(value).tolist() for name, value in figures.items()}
(folder / "blocks.json").write_text(json.dumps({**saved, "temperature_c": temperature}))

# coherent sine near 60 Hz, with the loop's start-up left out of the record
signal_bin = spectrum.coherent_bin(60.0, model.FS, COUNT)
amplitude = model.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
clock = np.arange(SETTLE + COUNT)
vin = amplitude * np.sin(2 * np.pi * signal_bin * (clock - SETTLE) / COUNT)
for suffix, chop in (("", False), ("_chopped", True)):
    bits = model.simulate(params, vin, clock.size, noise=True, seed=SEED, chop=chop)[SETTLE:]
    try:
        found = spectrum.band_figures(bits * model.VREF, signal_bin, *BAND, model.FS)
    except MeasureError as error:
        sys.exit(f"sndr: {error}")
    print(f"sndr{suffix}_db = {found['sndr_db']:.4g}")
    print(f"inband_noise{suffix}_uvrms = {found['noise_vrms'] * 1e6:.4g}")
    print(f"signal{suffix}_mvrms = {found['signal_vrms'] * 1e3:.5g}")
print(f"ota1_gain_db = {20 * np.log10(np.interp(0.0, params.first.level_v, params.first.gain)):.4g}")
print(f"ota2_gain_db = {20 * np.log10(np.interp(0.0, params.second.level_v, params.second.gain)):.4g}")
