#!/usr/bin/env python3
"""Plot the phase of DIV against REF and the TDC code, cycle by cycle, of one lock run.

Usage: python bringup/plot_lock.py RUN_FOLDER OUTPUT.png TITLE
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import lock  # noqa: E402


def main(folder, output, title):
    time, waves = lock.read_waveforms(os.path.join(folder, "lock.dat"), lock.columns)
    supply = max(waves["ref"].max(), waves["div"].max())
    phases, codes = lock.cycles(time, waves, supply)
    step, offset = lock.fit_step(phases, codes)
    boundary = offset + lock.lock_boundary * step
    cycles = range(len(phases))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(cycles, (phases - boundary) * 1e12, "o-", markersize=3)
    upper.axhspan(-step * 1e12, step * 1e12, color="0.9")
    upper.set_ylabel("DIV − lock point (ps)")
    upper.set_title(title, fontsize=9)
    lower.step(cycles, codes, where="mid")
    lower.set_ylabel("TDC code")
    lower.set_xlabel("reference cycle")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
