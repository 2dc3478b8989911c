# ----------------------------------------------------------------------------
# model.py  behavioural model of the converter
# ----------------------------------------------------------------------------
"""Levels are in LSB of the ideal transfer, equation (5) of the published
design: x = 256 (Cs - Cr) / (Cs + Cr). One LSB is I_sum/512 at x.
"""
import math

from rangecdc.codes import BITS, FULL_SCALE

HALF_LSB = 0.5
TOP_CODE = FULL_SCALE - 1


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# SAR
# ----------------------------------------------------------------------------
def comparator(level, trial):
    """Ideal decision on x for one trial code: 1 when x + 1/2 >= T.

    Half of the array's half-LSB unit enters the inversion mirror's input,
    so x carries (x + 1/2) I_u against the trial current T I_u, and the
    comparator keeps the bit when the net current into x is not negative.
    """
    return int(level + HALF_LSB >= trial)


def sar_decisions(level):
    """Comparator decisions d_7 .. d_0 in the order of the bit cycles.

    T_k = sum(d_j 2^j for j > k) + 2^k and d_k = [x + 1/2 >= T_k].
    A level below -1/2 gives every decision 0, and one at or above
    255.5 gives every decision 1, so the code clips to 0 .. 255.
    """
    level = float(level)
    if math.isnan(level):
        raise ModelError("level is not a number")

    decisions = []
    kept = 0
    for bit in range(BITS - 1, -1, -1):
        trial = kept | (1 << bit)
        decision = comparator(level, trial)
        decisions.append(decision)
        if decision:
            kept = trial
    return decisions


def sar_code(level):
    """Output code, sum(d_k 2^k), which is round(x) with halves rounded up,
    clipped to 0 .. 255."""
    code = 0
    for decision in sar_decisions(level):
        code = 2 * code + decision
    return code
