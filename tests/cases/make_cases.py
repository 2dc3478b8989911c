#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py  writes the raw-file test cases with ngspice
# ----------------------------------------------------------------------------
"""Writes codes_ramp.raw, codes_ramp_binary.raw, hold_drift.raw,
settle_known.raw and their damaged copies into a folder: python3 make_cases.py FOLDER. The tests run it
into a temporary folder, so no record is kept in the repository.
"""
import os
import subprocess
import sys

VDD = 1.8
PERIOD = 1e-3
RAMP = [0, 1, 51, 127, 128, 170, 231, 254, 255]


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def bit_wave(bit):
    points = [(0.0, 0.0)]
    level = 0.0
    for index, code in enumerate(RAMP):
        start = (index + 0.5) * PERIOD
        new = VDD if (code >> bit) & 1 else 0.0
        points += [(start, level), (start + 10e-9, new)]
        level = new
    return points


def valid_wave():
    points = [(0.0, 0.0)]
    for index, _ in enumerate(RAMP):
        start = (index + 0.6) * PERIOD
        points += [(start, 0.0), (start + 10e-9, VDD),
                   (start + 100e-6, VDD), (start + 100e-6 + 10e-9, 0.0)]
    return points


def ramp_deck(filetype, name):
    lines = ["* code ramp for the measurement tests"]
    for bit in range(8):
        lines.append(f"vc{bit} code{bit} 0 pwl({pwl(bit_wave(bit))})")
    lines.append(f"vv valid 0 pwl({pwl(valid_wave())})")
    vectors = " ".join(f"v(code{bit})" for bit in range(7, -1, -1))
    lines += [".control", f"set filetype={filetype}",
              f"tran 20u {len(RAMP) * PERIOD:g}",
              f"write {name} {vectors} v(valid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck():
    # 20 nA and 5 nA half currents, 40 nA of reference: LSB = 40n/256 = 156.25 pA.
    # The Cs side droops by 312.5 pA between 1105 us and 1900 us: -2.0 LSB.
    return "\n".join([
        "* held currents for the hold measurement tests",
        "vcs a 0 pwl(0 20n 1105u 20n 1900u 19.6875n 2000u 19.6875n)",
        "vcr b 0 5n",
        "vref c 0 -40n",
        "ra a 0 1", "rb b 0 1", "rc c 0 1",
        # plate reset: the top plate dips to -0.15 V and sense to -0.12 V
        "vtop top 0 pwl(0 0 1950u 2.5 1950.1u -0.15 1950.2u 0 2000u 0)",
        "vsense sense 0 pwl(0 0.4 1950u 0.4 1950.1u -0.12 1950.2u 0 2000u 0)",
        ".control", "set filetype=ascii", "tran 5u 2.0m",
        "let i_vcs = v(a)", "let i_vcr = v(b)", "let i_vref = v(c)",
        "write hold_drift.raw i_vcs i_vcr i_vref v(top) v(sense)", ".endc",
        ".end"]) + "\n"


# Two conversions of code 65 on a 100 us clock. Every bit current is
# 2^bit x 100 pA except in two integrate windows: bit 6 is 0.5 % high in the
# bit-6 window of the first conversion (+0.32 LSB) and bit 7 is 0.5 % low in
# the bit-7 window of the second (-0.64 LSB); the reversed record swaps the
# conversions.
SETTLE_CODE = 65
SETTLE_UNIT = 100e-12
SETTLE_START = 100e-6
CYCLE = 100e-6
EDGE = 10e-9


def sar_trials(code):
    trials = []
    value = 0
    for bit in range(7, -1, -1):
        trials.append(value | (1 << bit))
        if code & (1 << bit):
            value |= 1 << bit
    return trials


def step_wave(levels):
    """PWL from (time, level) changes, each with a 10 ns edge."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def settle_deck(name, stop, steps=((0, 6, 2, 1.005), (1, 7, 1, 0.995))):
    trials = sar_trials(SETTLE_CODE)
    lines = ["* DAC settling record for the measurement tests"]
    cmp_rst = [(0.0, VDD)]
    valid = [(0.0, 0.0)]
    trial_levels = {bit: [(0.0, 0.0)] for bit in range(8)}
    current_levels = {bit: [(0.0, (1 << bit) * SETTLE_UNIT)] for bit in range(8)}
    for conversion in range(2):
        start = SETTLE_START + conversion * 10 * CYCLE
        for index, trial in enumerate(trials):
            cycle = start + (index + 1) * CYCLE
            cmp_rst += [(cycle + 0.5 * CYCLE, 0.0), (cycle + CYCLE, VDD)]
            for bit in range(8):
                trial_levels[bit].append((cycle, VDD * ((trial >> bit) & 1)))
        for bit in range(8):
            trial_levels[bit].append((start + 9 * CYCLE, 0.0))
        valid += [(start + 9 * CYCLE, VDD), (start + 10 * CYCLE, 0.0)]
    for conversion, bit, window, factor in steps:
        window_start = SETTLE_START + (conversion * 10 + window + 0.5) * CYCLE
        base = (1 << bit) * SETTLE_UNIT
        current_levels[bit] += [(window_start, base * factor),
                                (window_start + 0.5 * CYCLE, base)]
    for bit in range(8):
        current_levels[bit].sort()
        lines.append(f"vt{bit} t{bit} 0 pwl({pwl(step_wave(trial_levels[bit]))})")
        lines.append(f"vi{bit} i{bit} 0 pwl({pwl(step_wave(current_levels[bit]))})")
        level = VDD * ((SETTLE_CODE >> bit) & 1)
        lines.append(f"vc{bit} code{bit} 0 {level}")
    lines.append(f"vr rst 0 pwl({pwl(step_wave(cmp_rst))})")
    lines.append(f"vv valid 0 pwl({pwl(step_wave(valid))})")
    vectors = " ".join([f"v(code{bit})" for bit in range(7, -1, -1)] +
                       ["v(valid)", "v(rst)"] +
                       [f"v(t{bit})" for bit in range(8)] +
                       [f"v(i{bit})" for bit in range(8)])
    lines += [".control", "set filetype=ascii", f"tran 1u {stop:g} 0 1u",
              f"write {name} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rename_settle(raw):
    with open(raw) as handle:
        text = handle.read()
    names = {"v(rst)": "v(xbench.cmp_rst)"}
    for bit in range(8):
        names[f"v(t{bit})"] = f"v(xbench.trial{bit})"
        names[f"v(i{bit})"] = (f"i(@m.xbench.xcore.xsteer.xmcu{bit}"
                               ".msky130_fd_pr__nfet_01v8[id])")
    for old, new in names.items():
        text = text.replace(f"\t{old}\t", f"\t{new}\t")
    with open(raw, "w") as handle:
        handle.write(text)


def run(deck, name):
    with open(name, "w") as handle:
        handle.write(deck)
    subprocess.run(["ngspice", "-b", name], check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    os.chdir(folder)
    run(ramp_deck("ascii", "codes_ramp.raw"), "codes_ramp.sp")
    run(ramp_deck("binary", "codes_ramp_binary.raw"), "codes_ramp_binary.sp")
    run(hold_deck(), "hold_drift.sp")
    run(settle_deck("settle_known.raw", 2.3e-3), "settle_known.sp")
    run(settle_deck("settle_short.raw", 1.95e-3), "settle_short.sp")
    run(settle_deck("settle_reversed.raw", 2.3e-3,
                    ((1, 6, 2, 1.005), (0, 7, 1, 0.995))), "settle_reversed.sp")
    for deck in ("codes_ramp.sp", "codes_ramp_binary.sp", "hold_drift.sp",
                 "settle_known.sp", "settle_short.sp", "settle_reversed.sp"):
        os.remove(deck)
    with open("hold_drift.raw") as handle:
        text = handle.read()
    # ngspice names let-vectors plainly; the bench writes i(v...) names
    text = (text.replace("\tv(i_vcs)\t", "\ti(vcs)\t")
                .replace("\tv(i_vcr)\t", "\ti(vcr)\t")
                .replace("\tv(i_vref)\t", "\ti(vref)\t"))
    with open("hold_drift.raw", "w") as handle:
        handle.write(text)

    # the converter deck's names of the logic nodes and bit cascode currents
    for raw in ("settle_known.raw", "settle_short.raw", "settle_reversed.raw"):
        rename_settle(raw)
    with open("settle_known.raw") as handle:
        text = handle.read()
    with open("settle_truncated.raw", "w") as handle:
        handle.write(text[:len(text) * 2 // 3])

    with open("codes_ramp.raw") as handle:
        text = handle.read()
    with open("codes_ramp_truncated.raw", "w") as handle:
        handle.write(text[:len(text) * 2 // 3])
    garbled = text.replace("Values:", "Values:\n 0\tgarbage", 1)
    with open("codes_ramp_garbled.raw", "w") as handle:
        handle.write(garbled)
    with open("codes_ramp_binary.raw", "rb") as handle:
        data = handle.read()
    with open("codes_ramp_binary_truncated.raw", "wb") as handle:
        handle.write(data[:-100])


if __name__ == "__main__":
    main(sys.argv[1])
