# ----------------------------------------------------------------------------
# comp_levels.py  comparator output level at every sampling edge
# ----------------------------------------------------------------------------
"""The logic registers comp on the rising clock edge that ends each bit
cycle. An output between 10 % and 90 % of vdd there is undecided, because
the logic's input bridge rather than the comparator then makes the decision.
"""
import numpy as np

from rangecdc.codes import CodeError
from rangecdc.rawfile import read_raw

COMP = "v(xbench.comp)"
CLOCK = "v(xbench.xfix.clk)"
VALID = "v(valid)"
DECISIONS = 8
LOW = 0.1
HIGH = 0.9
# valid rises a few tens of ns after the clock edge that registers bit 0
EDGE_TOLERANCE = 5e-6


def rising_crossings(time, signal, level):
    """Interpolated times at which signal rises through level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    start, end = time[index], time[index + 1]
    low, high = signal[index], signal[index + 1]
    return start + (level - low) * (end - start) / (high - low)


def sampling_edges(time, clock, valid, vdd, conversions):
    """Clock edges of the bit decisions, eight for each conversion."""
    clock_edges = rising_crossings(time, clock, vdd / 2)
    valid_edges = rising_crossings(time, valid, vdd / 2)
    if valid_edges.size < conversions:
        raise CodeError(f"{valid_edges.size} conversions, expected "
                        f"{conversions}")
    edges = []
    for valid_edge in valid_edges[:conversions]:
        before = clock_edges[clock_edges <= valid_edge + EDGE_TOLERANCE]
        if before.size < DECISIONS:
            raise CodeError(f"only {before.size} clock edges before the "
                            f"conversion ending at {valid_edge:g} s")
        if valid_edge - before[-1] > EDGE_TOLERANCE:
            raise CodeError(f"no clock edge at the valid edge {valid_edge:g} s")
        edges.append(before[-DECISIONS:])
    return np.concatenate(edges)


def edge_levels(waves, vdd, conversions):
    """comp at every sampling edge of the first conversions."""
    try:
        time = waves["time"]
        comp = waves[COMP]
        clock = waves[CLOCK]
        valid = waves[VALID]
    except KeyError as error:
        raise CodeError(f"missing vector {error}") from error
    edges = sampling_edges(time, clock, valid, vdd, conversions)
    return np.interp(edges, time, comp)


def undecided(levels, vdd):
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise CodeError("no comparator levels to judge")
    return int(np.count_nonzero((levels > LOW * vdd) & (levels < HIGH * vdd)))


def record_undecided(path, vdd, conversions):
    """Undecided edges in one record, or None if it holds no comparator output."""
    waves = read_raw(path)
    if COMP not in waves:
        return None
    return undecided(edge_levels(waves, vdd, conversions), vdd)
