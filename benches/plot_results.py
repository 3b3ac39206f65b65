"""Datasheet plots from a sign-off run folder: the calibration transient and the mismatch offsets.

Usage: plot_results.py calibration RUN/spec/modulator/tt/modulator.dat OUT.png
       plot_results.py offset RUN/spec/offset OUT.png
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kauvet import modulator
from kauvet.spice import figures

TCLK = 3.90625e-6
TOP = modulator.TOP


def calibration(source, target):
    table = modulator.read(source)
    release = modulator.reset_release(table)
    done = modulator.calibration_done(table)
    keep = table["time"] < done + 8 * TCLK
    clocks = (table["time"][keep] - release) / TCLK
    supply = table["v(vdd)"][-1]
    code = sum((table[f"v({TOP}trim{bit})"][keep] > supply / 2).astype(int) << bit for bit in range(6))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2), dpi=90)
    axes[0].plot(clocks, table[f"v({TOP}out1p)"][keep] - table[f"v({TOP}out1n)"][keep], lw=0.6)
    axes[0].set_ylabel("OTA1 out (V)")
    axes[1].step(clocks, code, where="post", color="tab:purple")
    axes[1].set_ylabel("trim code")
    axes[1].set_yticks([0, 16, 32, 48, 63])
    axes[2].plot(clocks, table["v(bitstream)"][keep], lw=0.6, color="k", label="bitstream")
    axes[2].plot(clocks, table["v(cal_done)"][keep], lw=1.0, color="tab:red", label="cal_done")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[2].set_xlabel("clocks from reset release")
    axes[0].set_title(f"calibration at tt, four blocks extracted: code {code[-1]} held after {(done - release) / TCLK:.2f} clocks")
    figure.tight_layout()
    figure.savefig(target)


def offset(folder, target):
    samples = sorted(Path(folder).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        sys.exit(f"plot_results: no mismatch samples under {folder}")
    trimmed, untrimmed = [], []
    for sample in samples:
        found = figures((sample / "command.log").read_text())
        if "trimmed_mv" not in found or "untrimmed_mv" not in found:
            sys.exit(f"plot_results: {sample} holds no offset figures")
        trimmed.append(found["trimmed_mv"])
        untrimmed.append(found["untrimmed_mv"])
    index = np.arange(1, len(samples) + 1)

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    axis.bar(index - 0.2, untrimmed, width=0.4, label="untrimmed (code 32)", color="tab:gray")
    axis.bar(index + 0.2, trimmed, width=0.4, label="trimmed (held word), magnitude", color="tab:blue")
    axis.axhline(0.5, color="tab:red", lw=0.8, ls="--", label="0.5 mV limit (trimmed)")
    axis.axhline(-0.5, color="tab:red", lw=0.8, ls="--")
    axis.set_xticks(index)
    axis.set_xlabel("mismatch sample at tt")
    axis.set_ylabel("OTA1 offset (mV)")
    axis.legend(fontsize=8)
    axis.set_title(f"{len(samples)} fixed-seed samples, four blocks extracted")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("calibration", "offset"):
        sys.exit(__doc__)
    {"calibration": calibration, "offset": offset}[sys.argv[1]](sys.argv[2], sys.argv[3])
    print(f"wrote {sys.argv[3]}")
