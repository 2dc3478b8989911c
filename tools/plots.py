#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from sign-off runs
# ----------------------------------------------------------------------------
# Usage: python3 tools/plots.py waveform RAW PNG TITLE
# RAW is case.raw of one convert case (build/signoff/rangecdc/spec/convert/
# CORNER/CASE after a whole run). Needs matplotlib, which CI does not install.
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/tools/", 1)[0])
from rangecdc.rawfile import read_raw  # noqa: E402

VDD = 1.8


def word(waves, prefix):
    bits = [waves[f"v({prefix}{bit})"] > VDD / 2 for bit in range(8)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def waveform(raw, png, title):
    waves = read_raw(raw)
    time = waves["time"] * 1e6
    valid = waves["v(valid)"] > VDD / 2
    rises = np.flatnonzero(valid[1:] & ~valid[:-1])
    if len(rises) < 2:
        sys.exit(f"{raw}: fewer than two conversions")
    end = time[rises[1]] + 150
    start = end - 1250
    shown = (time >= start) & (time <= end)

    traces = [
        ("clk", waves["v(xbench.xfix.clk)"]),
        ("cmp_rst", waves["v(xbench.cmp_rst)"]),
        ("comp", waves["v(xbench.comp)"]),
        ("valid", waves["v(valid)"]),
    ]
    figure, axes = plt.subplots(len(traces) + 2, 1, sharex=True,
                                figsize=(7.5, 5.5), dpi=100)
    for axis, (name, trace) in zip(axes, traces):
        axis.plot(time[shown], trace[shown], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.set_yticks([])
    axes[-2].step(time[shown], word(waves, "xbench.trial")[shown], where="post", linewidth=0.8)
    axes[-2].set_ylabel("trial", rotation=0, ha="right", va="center")
    axes[-1].step(time[shown], word(waves, "code")[shown], where="post", linewidth=0.8)
    axes[-1].set_ylabel("code", rotation=0, ha="right", va="center")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] != "waveform":
        sys.exit(__doc__ or "usage: plots.py waveform RAW PNG TITLE")
    waveform(*sys.argv[2:])
