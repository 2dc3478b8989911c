#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from sign-off runs
# ----------------------------------------------------------------------------
# Usage: python3 tools/plots.py waveform RAW PNG TITLE
#        python3 tools/plots.py transfer SPEC PNG TITLE
#        python3 tools/plots.py linearity SPEC PNG TITLE
# RAW is case.raw of one convert case (build/signoff/rangecdc/spec/convert/
# CORNER/CASE after a whole run), and SPEC is build/signoff/rangecdc/spec.
# The model curves are recomputed from the block readings that the run
# recorded; nothing is simulated again. Needs matplotlib, which CI does not
# install.
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/tools/", 1)[0])
from rangecdc import blocks, convert_post, linearity, model  # noqa: E402
from rangecdc.rawfile import read_raw  # noqa: E402

VDD = 1.8
CORNERS = (("tt", 1.8, 27.0), ("slow", 1.62, 0.0), ("fast", 1.98, 70.0))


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


def recorded_parameters(folder, temperature):
    words = open(os.path.join(folder, "case.txt")).read().split()
    spectra = {name: blocks.read_spectrum(os.path.join(folder, name), columns)
               for name, columns in blocks.SPECTRA.items()}
    return blocks.parameters(blocks.parse_readings(words), spectra, temperature)[0]


def transfer(spec, png, title):
    figure, axis = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    electrodes = np.geomspace(1.2e-12, 25e-12, 400)
    for (corner, vdd, temperature), colour in zip(CORNERS, ("C0", "C1", "C2")):
        folder = os.path.join(spec, "agreement", corner)
        parameters = recorded_parameters(os.path.join(folder, "blocks"), temperature)
        axis.step(electrodes * 1e12, model.convert(electrodes, parameters), where="mid",
                  color=colour, linewidth=0.9, label=f"model, {corner}")
        cases = convert_post.read_cases(os.path.join(folder, "cases.txt"))
        for label, _, cs, cr, raw in cases:
            codes = convert_post.case_codes(folder, raw, vdd)
            axis.plot([cs * 1e12] * len(codes), codes, "o", color=colour,
                      markersize=5, fillstyle="none")
    axis.plot([], [], "ko", fillstyle="none", label="transistors, extracted DAC")
    ideal = 256 * (electrodes - 1e-12) / (electrodes + 1e-12)
    axis.plot(electrodes * 1e12, ideal, "k:", linewidth=0.8, label="equation (5), Cr = 1 pF")
    axis.set_xscale("log")
    ticks = [1.5, 2, 3, 5, 10, 20]
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlabel("Cs (pF)")
    axis.set_ylabel("code")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def linearity_plot(spec, png, title):
    """DNL and INL of the draw with the largest INL at slow and fast."""
    worst = None
    for corner, _, temperature in CORNERS[1:]:
        for folder in glob.glob(os.path.join(spec, "linearity", f"{corner}_sample_*")):
            parameters = recorded_parameters(os.path.join(folder, "blocks"), temperature)
            levels, codes = linearity.sweep(parameters)
            codes_of, levels_of = linearity.transitions(levels, codes)
            dnl, inl, _, _ = linearity.dnl_inl(codes_of, levels_of)
            name = os.path.basename(folder)
            if worst is None or np.max(np.abs(inl)) > np.max(np.abs(worst[3])):
                worst = (name, codes_of, dnl, inl)
    if worst is None:
        sys.exit(f"{spec}: no linearity draws")
    name, codes_of, dnl, inl = worst
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.2), dpi=100)
    axes[0].step(codes_of[:-1], dnl, where="mid", linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].step(codes_of, inl, where="mid", linewidth=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"{title}, {name.replace('_', ' ')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    plots = {"waveform": waveform, "transfer": transfer, "linearity": linearity_plot}
    if len(sys.argv) != 5 or sys.argv[1] not in plots:
        sys.exit("usage: plots.py waveform|transfer|linearity INPUT PNG TITLE")
    plots[sys.argv[1]](*sys.argv[2:])
