"""Noise bench: .noise of OTA1 in its integrator, then the in-band estimate with sampled kT/C.

The deck has three parts after the circuit: the holds for the small-signal runs, the settling
transient that finds the CMFB node's level, and the small-signal runs themselves.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from kauvet import noise
from kauvet.spice import figures, run_deck

FS = 256e3
BAND = (0.5, 250.0)

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
text = (root / "benches" / "noise.sp").read_text()
text = text.replace("HEADER", os.environ["SIGNOFF_HEADER"]).replace("NETLIST", os.environ["SIGNOFF_NETLIST"])
circuit, *parts = re.split(r"^\*@ (\w+)\n", text, flags=re.MULTILINE)
sections = dict(zip(parts[0::2], parts[1::2]))


def simulate(name, deck):
    run = run_deck(folder, name, deck)
    if run.returncode != 0:
        sys.exit(f"noise: ngspice failed in {name}, see {folder / (name + '.log')}")
    return figures(run.stdout)


settled = simulate("settle", circuit + sections["settle"]).get("settled_cmc")
if settled is None:
    sys.exit("noise: the CMFB node did not settle")
found = simulate("small", circuit + sections["holds"].replace("HOLD", f"{settled:.6g}") + sections["small"])
if "cs1_f" not in found:
    sys.exit("noise: Cs1 was not read")

psd = np.loadtxt(folder / "noise_psd.dat", ndmin=2)
gain = np.loadtxt(folder / "noise_gain.dat", ndmin=2)
if gain.shape[1] < 3:
    sys.exit("noise: the gain file has no imaginary part")
total, parts = noise.inband_estimate(psd[:, 0], psd[:, 1], gain[:, 1] + 1j * gain[:, 2],
                                     found["cs1_f"], float(os.environ["SIGNOFF_TEMP"]), FS, *BAND)
print(f"inband_uvrms = {total * 1e6:.4g}")
for name, power in parts.items():
    print(f"{name}_uvrms = {np.sqrt(power) * 1e6:.4g}")
print(f"cs1_pf = {found['cs1_f'] * 1e12:.4g}")
