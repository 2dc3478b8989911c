# ----------------------------------------------------------------------------
# hold_post.py  drift of the held differential current
# ----------------------------------------------------------------------------
"""Reads the case list of the hold bench: a label and a raw file a line.

The raw file holds i(vcs) (inversion mirror into x), i(vcr) (x into the Cr
half copy), i(vref) (the reference copies, I_sum/2) and the voltage of every
node of sc_interface.
"""
import argparse
import os
import sys

import numpy as np

from rangecdc.codes import CodeError, worst
from rangecdc.rawfile import RawFileError, read_raw

HOLD_START = 1105e-6
LAST_DECISION = 1900e-6
LSB_PER_HALF_SUM = 256
# Node voltages are judged from the first conversion on. The power-up from
# the operating point, with the top plate near vhv, is not a plate reset.
JUDGED_FROM = 1000e-6


def held_current(time, vcs, vcr, at):
    """Differential current into x, (I_Cs - I_Cr)/2."""
    if at < time[0] or at > time[-1]:
        raise CodeError(f"time {at:g} s lies outside the record")
    return float(np.interp(at, time, vcs) - np.interp(at, time, vcr))


def drift(waves, start=HOLD_START, end=LAST_DECISION):
    """Change of the held current between start and end, in LSB of I_sum/512."""
    try:
        time = waves["time"]
        vcs = waves["i(vcs)"]
        vcr = waves["i(vcr)"]
        vref = waves["i(vref)"]
    except KeyError as error:
        raise CodeError(f"missing vector {error}") from error
    lsb = abs(float(np.interp(start, time, vref))) / LSB_PER_HALF_SUM
    if lsb <= 0:
        raise CodeError("no reference current, so no LSB")
    first = held_current(time, vcs, vcr, start)
    last = held_current(time, vcs, vcr, end)
    return (last - first) / lsb, first / lsb, lsb


def lowest_node(waves, start=JUDGED_FROM):
    """Lowest voltage of any node from start on, and the node's name."""
    try:
        time = np.asarray(waves["time"], dtype=float)
    except KeyError as error:
        raise CodeError(f"missing vector {error}") from error
    judged = time >= start
    if not np.any(judged):
        raise CodeError(f"the record ends before {start:g} s")
    nodes = {name: np.asarray(values, dtype=float)[judged]
             for name, values in waves.items() if name.startswith("v(")}
    if not nodes:
        raise CodeError("no node voltages in the record")
    name = min(nodes, key=lambda node: float(np.min(nodes[node])))
    return float(np.min(nodes[name])), name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="?", default="hold.cases")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    lines = []
    drifts = []
    lows = []
    try:
        with open(os.path.join(args.folder, args.cases)) as handle:
            cases = [line.split() for line in handle if line.strip()]
        if not cases or any(len(fields) != 2 for fields in cases):
            raise CodeError(f"{args.cases}: expected lines of label and raw file")
        for label, raw in cases:
            waves = read_raw(os.path.join(args.folder, raw))
            change, held, lsb = drift(waves)
            drifts.append(change)
            lows.append(lowest_node(waves)[0])
            lines.append(f"held_lsb_{label} = {held:.2f}")
            lines.append(f"lsb_pa_{label} = {lsb * 1e12:.2f}")
            lines.append(f"drift_lsb_{label} = {change:.3f}")
        lines.append(f"drift_lsb = {worst(drifts)[0]:.3f}")
        lines.append(f"min_node_v = {min(lows):.4f}")
    except (CodeError, RawFileError, OSError) as error:
        print(f"hold_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
