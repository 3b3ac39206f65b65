"""Plot of a chopped modulator run: integrator 1 around the chopper's changes, and the running
bitstream mean against the input."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kauvet import modulator

TCLK = 3.90625e-6
CLOCKS = 24
VIN = 0.4

source, target, title = sys.argv[1], sys.argv[2], sys.argv[3]
table = modulator.read(source)
time = table["time"]
out1 = table["v(xk.xa.out1p)"] - table["v(xk.xa.out1n)"]
vdd = table["v(vdd)"][-1]

# out1 as integrator 2 samples it, at the end of phase 1 of every clock after calibration
done = modulator.calibration_done(table)
ends = modulator.clock_edges(table, done + 2 * TCLK, rising=False) - 20e-9
samples = np.interp(ends, time, out1)
signs = np.where(np.interp(ends, time, table["v(xk.xa.chb)"]) > vdd / 2, -1.0, 1.0)
demodulated = signs * (samples - np.convolve(samples, np.ones(2) / 2, mode="same"))
ripple = float(np.mean(demodulated))
spread = float(np.std(demodulated) / np.sqrt(demodulated.size))
print(f"out1 ripple at fs/2, demodulated by the chopper state: {ripple * 1e3:.3f} mV, "
      f"standard error {spread * 1e3:.3f} mV")

start = ends[100] - TCLK / 2
window = (time >= start) & (time <= start + CLOCKS * TCLK)
figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), dpi=90)
axes[0].plot((time[window] - start) * 1e6, out1[window] * 1e3, lw=0.6)
axes[0].plot((time[window] - start) * 1e6, table["v(xk.xa.chb)"][window] / vdd * 50 - 300, lw=0.6,
             color="tab:red", label="chb (scaled)")
axes[0].set_xlabel("time (us)")
axes[0].set_ylabel("out1 (mV)")
axes[0].legend(loc="upper right", fontsize=8)
bits = modulator.conversion_bits(table, TCLK, 256)
vref = table["v(vrefp)"][-1] - table["v(vrefn)"][-1]
running = np.cumsum(bits) / np.arange(1, bits.size + 1) * vref
axes[1].plot(np.arange(1, bits.size + 1), (running - VIN) * 1e3, lw=0.8)
axes[1].axhline(14.4, color="tab:red", lw=0.6)
axes[1].axhline(-14.4, color="tab:red", lw=0.6)
axes[1].set_ylim(-60, 60)
axes[1].set_xlabel("decisions after cal_done")
axes[1].set_ylabel("mean error (mV)")
axes[0].set_title(title)
figure.tight_layout()
figure.savefig(target)
print(f"wrote {target}")
