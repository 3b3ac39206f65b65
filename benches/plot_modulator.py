"""Plot of the modulator bench: bitstream and both integrator outputs around calibration and conversion."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kauvet.spice import read_table

source, target = sys.argv[1], sys.argv[2]
TITLE = "Kauvet at tt, +0.4 V input, four blocks extracted"
table = read_table(source)
time = table.pop(next(iter(table))) * 1e3

figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=90)
axes[0].plot(time, table["v(bitstream)"], lw=0.5, color="k", label="bitstream")
axes[0].plot(time, table["v(cal_done)"], lw=1.0, color="tab:red", label="cal_done")
axes[0].set_ylabel("V")
axes[0].legend(loc="upper left", fontsize=8)
axes[1].plot(time, table["v(xk.xa.out1p)"] - table["v(xk.xa.out1n)"], lw=0.5)
axes[1].set_ylabel("out1 (V)")
axes[2].plot(time, table["v(xk.xa.out2p)"] - table["v(xk.xa.out2n)"], lw=0.5, color="tab:green")
axes[2].set_ylabel("out2 (V)")
axes[2].set_xlabel("time (ms)")
axes[0].set_title(TITLE)
figure.tight_layout()
figure.savefig(target)
print(f"wrote {target}")
