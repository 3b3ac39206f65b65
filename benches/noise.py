"""Noise bench: .noise of OTA1 in its integrator, then the in-band estimates with sampled kT/C,
unchopped and chopped.

The deck has three parts after the circuit: the holds for the small-signal runs, the settling
transient that finds the CMFB node's level, and the small-signal runs themselves.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from kauvet import blocks, noise
from kauvet.spice import figures, read_table, run_deck, subckt_devices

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
try:
    found.update(blocks.integrator1_capacitors(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root))
except blocks.BlockError as error:
    sys.exit(f"noise: {error}")

psd = np.loadtxt(folder / "noise_psd.dat", ndmin=2)
gain = np.loadtxt(folder / "noise_gain.dat", ndmin=2)
if gain.shape[1] < 3:
    sys.exit("noise: the gain file has no imaginary part")
response = gain[:, 1] + 1j * gain[:, 2]
temperature = float(os.environ["SIGNOFF_TEMP"])
total, parts = noise.inband_estimate(psd[:, 0], psd[:, 1], response, found["cs1_f"], temperature, FS, *BAND)

# chopped mode, from the devices' own contributions
try:
    vectors = read_table(folder / "noise_devices.dat")
    if not np.allclose(vectors["frequency"], psd[:, 0], rtol=1e-9):
        raise ValueError("the device noise and the total differ in frequency")
    devices = subckt_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "ota1")
    chopped = noise.chopped_density(vectors, response, devices)
    chopped_total, chopped_parts = noise.inband_estimate(psd[:, 0], psd[:, 1], response, found["cs1_f"],
                                                         temperature, FS, *BAND, chopped=chopped)
except (ValueError, KeyError, OSError) as error:
    sys.exit(f"noise: chopped estimate: {error}")

print(f"inband_uvrms = {total * 1e6:.4g}")
for name, power in parts.items():
    print(f"{name}_uvrms = {np.sqrt(power) * 1e6:.4g}")
print(f"inband_chopped_uvrms = {chopped_total * 1e6:.4g}")
print(f"direct_chopped_uvrms = {np.sqrt(chopped_parts['direct']) * 1e6:.4g}")
print(f"cs1_pf = {found['cs1_f'] * 1e12:.4g}")
print("noise: inband_chopped_uvrms is an estimate, with the chopped devices' in-band density "
      "replaced by their density at fs/2", file=sys.stderr)
