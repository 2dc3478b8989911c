# ----------------------------------------------------------------------------
# convert_post.py  codes and errors of the whole-converter benches
# ----------------------------------------------------------------------------
"""Reads the case list that a converter deck writes into its run folder.

Each line of the list is: label, Cs in farad, Cr in farad, raw file name.
The raw file holds time, v(code7) .. v(code0) and v(valid), and for the DAC
settling figure the trial bits, the comparator reset, the track phase and
the drain current of each bit cascode.
"""
import argparse
import os
import sys

import numpy as np

from rangecdc import comp_levels
from rangecdc.codes import CodeError, decode, error_lsb, ideal_code, worst
from rangecdc.rawfile import RawFileError, read_raw

CONVERSIONS = 2
BITS = 8
TRIAL = "v(xbench.trial{bit})"
BIT_CURRENT = "i(@m.xbench.xcore.xsteer.xmcu{bit}.msky130_fd_pr__nfet_01v8[id])"
INTEGRATE = "v(xbench.cmp_rst)"
SETTLED_SPAN = 20e-6
UNITS = 2 ** BITS - 1


def _vector(waves, name, label):
    try:
        return np.asarray(waves[name], dtype=float)
    except KeyError as error:
        raise CodeError(f"{label}: missing vector {error}") from error


def _low_intervals(time, signal, threshold):
    """(start, end) of every stretch below the threshold that begins and
    ends inside the record."""
    low = signal < threshold
    intervals = []
    start = None
    for index in np.flatnonzero(low[1:] != low[:-1]) + 1:
        if low[index]:
            start = time[index]
        elif start is not None:
            intervals.append((start, time[index]))
            start = None
    return intervals


def _mean(time, signal, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - start))


def settle_errors(waves, vdd, label="record", conversions=CONVERSIONS):
    """Trial-current error in every integrate window, in LSB.

    The trial current is the sum of the bit currents whose trial bit is set.
    Its settled value is each bit current averaged over the 20 us before the
    last integrate window of the same conversion opens: 750 us after the
    hold edge, on the same held currents, with x at its reset level and no
    trial change since the last rising clock edge. The LSB is the settled
    unit current, the sum of the settled bit currents over 255. Each
    window's error is its mean over the window (clock low, comparator
    integrating), because the comparator integrates the net current.
    Returns one list of eight errors per conversion and the worst
    instantaneous error in any window.
    """
    time = _vector(waves, "time", label)
    trials = [_vector(waves, TRIAL.format(bit=bit), label) for bit in range(BITS)]
    currents = [_vector(waves, BIT_CURRENT.format(bit=bit), label)
                for bit in range(BITS)]
    integrate = _vector(waves, INTEGRATE, label)
    bits = [_vector(waves, f"v(code{bit})", label) for bit in range(7, -1, -1)]
    valid = _vector(waves, "v(valid)", label)

    edges = [edge for edge, _ in decode(time, bits, valid, vdd)]
    if len(edges) < conversions:
        raise CodeError(f"{label}: {len(edges)} conversions, expected {conversions}")
    windows = _low_intervals(time, integrate, vdd / 2)

    results = []
    peak = 0.0
    previous = -np.inf
    for edge in edges[:conversions]:
        # The last window closes at the clock edge that registers the code,
        # so its end may fall a time step after the valid edge: a window
        # belongs to the conversion in which it opens.
        mine = [(start, end) for start, end in windows
                if previous < start < edge]
        if len(mine) != BITS:
            raise CodeError(f"{label}: {len(mine)} integrate windows before "
                            f"the code at {edge:g} s, expected {BITS}")
        last = mine[-1][0]
        if last - SETTLED_SPAN < mine[-2][1]:
            raise CodeError(f"{label}: no settled span before {last:g} s")
        settled = [_mean(time, current, last - SETTLED_SPAN, last)
                   for current in currents]
        unit = abs(sum(settled)) / UNITS
        if not unit > 0:
            raise CodeError(f"{label}: no settled DAC current")
        errors = []
        for start, end in mine:
            middle = 0.5 * (start + end)
            levels = [float(np.interp(middle, time, trial)) for trial in trials]
            if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
                raise CodeError(f"{label}: a trial bit is not at a logic level "
                                f"at {middle:g} s")
            on = [bit for bit in range(BITS) if levels[bit] > vdd / 2]
            error = sum(currents[bit] - settled[bit] for bit in on) \
                if on else np.zeros_like(time)
            errors.append(_mean(time, error, start, end) / unit)
            inside = (time >= start) & (time <= end)
            if on and inside.any():
                peak = max(peak, float(np.max(np.abs(error[inside]))) / unit)
        results.append(errors)
        previous = edge
    return results, peak


def read_cases(path):
    """Label, first electrode, electrode after the step, Cr and record of
    every case; a case without a step has the same electrode twice."""
    cases = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5:
                raise CodeError(f"{path}:{number}: expected 5 fields")
            label, first, cs, cr, raw = fields
            try:
                cases.append((label, float(first), float(cs), float(cr), raw))
            except ValueError as error:
                raise CodeError(f"{path}:{number}: bad number") from error
    if not cases:
        raise CodeError(f"{path}: no cases")
    return cases


def case_codes(folder, raw, vdd):
    waves = read_raw(os.path.join(folder, raw))
    try:
        bits = [waves[f"v(code{bit})"] for bit in range(7, -1, -1)]
        valid = waves["v(valid)"]
        time = waves["time"]
    except KeyError as error:
        raise CodeError(f"{raw}: missing vector {error}") from error
    return [code for _, code in decode(time, bits, valid, vdd)]


def measure(folder, cases_file, vdd, settle=False, conversions=CONVERSIONS):
    """Lines of figures for every case, and the codes by label."""
    lines = []
    errors = []
    settles = []
    peaks = []
    codes_by_label = {}
    undecided = []
    for label, first, cs, cr, raw in read_cases(os.path.join(folder, cases_file)):
        if settle:
            waves = read_raw(os.path.join(folder, raw))
            windows, peak = settle_errors(waves, vdd, label, conversions)
            case_worst = worst([e for conversion in windows for e in conversion])[0]
            settles.append(case_worst)
            peaks.append(peak)
            lines.append(f"dac_settle_lsb_{label} = {case_worst:.3f}")
        codes = case_codes(folder, raw, vdd)
        undecided.append(comp_levels.record_undecided(
            os.path.join(folder, raw), vdd, conversions))
        if len(codes) < conversions:
            raise CodeError(f"{label}: {len(codes)} conversions, "
                            f"expected {conversions}")
        codes = codes[:conversions]
        codes_by_label[label] = codes
        lines.append(f"cr_pf_{label} = {cr * 1e12:.4f}")
        if first != cs:
            lines.append(f"ideal_first_{label} = {ideal_code(first, cr):.3f}")
        lines.append(f"ideal_{label} = {ideal_code(cs, cr):.3f}")
        for number, code in enumerate(codes, 1):
            lines.append(f"code_{label}_{number} = {code}")
        for number, code in enumerate(codes, 1):
            error = error_lsb(code, first if number == 1 else cs, cr)
            errors.append(error)
            lines.append(f"error_lsb_{label}_{number} = {error:.3f}")
    lines.append(f"error_lsb = {worst(errors)[0]:.3f}")
    if settle:
        lines.append(f"dac_settle_peak_lsb = {worst(peaks)[0]:.3f}")
        lines.append(f"dac_settle_lsb = {worst(settles)[0]:.3f}")
    if None not in undecided:
        lines.append(f"comp_undecided = {sum(undecided)}")
    return lines, codes_by_label


def report(folder, cases_file, vdd, settle=False, shift=None,
           conversions=CONVERSIONS):
    """Figure lines and codes by label, with the code shift between two
    labels when shift names them."""
    lines, codes = measure(folder, cases_file, vdd, settle, conversions)
    if shift:
        low, high = shift
        if low not in codes or high not in codes:
            raise CodeError(f"labels {low} and {high} are not both present")
        shifts = [a - b for a, b in zip(codes[high], codes[low])]
        lines.append(f"code_shift_lsb = {worst(shifts)[0]:g}")
    return lines, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="?", default="convert.cases")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--shift", nargs=2, metavar=("LOW", "HIGH"),
                        help="also print code_shift_lsb between two labels")
    parser.add_argument("--settle", action="store_true",
                        help="also print the DAC settling error dac_settle_lsb")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    args = parser.parse_args(argv)
    try:
        lines, _ = report(args.folder, args.cases, args.vdd, args.settle,
                          args.shift, args.conversions)
    except (CodeError, RawFileError, OSError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
