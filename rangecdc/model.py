# ----------------------------------------------------------------------------
# model.py  behavioural model of the converter
# ----------------------------------------------------------------------------
"""Levels are in LSB of the ideal transfer, equation (5) of the published
design: x = 256 (Cs - Cr) / (Cs + Cr). One LSB is I_sum/512 at x.

The converter is modelled from its currents, each a straight line measured
at the corner and mismatch draw of the run (rangecdc.blocks):

    I_Cs   = I_out Cs / (Cs + Cr + C_top),  I_Cr = I_out Cr / (Cs + Cr + C_top)
    I_M1B  = a_s I_Cs + o_s,   I_M2B = a_r I_Cr + o_r         (held copies)
    I_ref  = c_s I_Cs + c_r I_Cr + o_ref                      (sum less 2 Ib/2)
    I_u    = (rho I_ref + o_u) / 32                           (PMOS return, units)
    I_plus = g (I_M1B + h I_u) + o_g                          (inversion mirror)
    I_x    = I_plus - I_M2B - sum_k D_k w_k I_u + I_leak

Every held current carries its injection step and droop, H(t) = 1 + e + r t,
from the hold edge. The comparator keeps a trial when I_x is at least its
threshold, the current that cancels the step on x when its reset opens by
the end of the integrate window. Noise, where asked for, is the comparator's
input-referred current noise in each decision and the sampled noise of both
hold nodes in each conversion; both are estimates from .noise.

Linearity (rangecdc.linearity) is judged on the transfer from x to code:
the DNL from the code transitions of a fine sweep of x, and the INL against
the best-fit straight line of the transitions against x, which is linear in
(Cs - Cr)/(Cs + Cr).
"""
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from rangecdc.codes import BITS, FULL_SCALE

HALF_LSB = 0.5
TOP_CODE = FULL_SCALE - 1

# top plate to ground: the fixture's 0.5 pF pad and 70 fF of drawn wiring
TOP_LOAD = 0.57e-12
REFERENCE_UNITS = 32
BIT_PERIOD = 100e-6
INTEGRATE = 50e-6
# the deck's first held reading, 20 us after the hold edge
HOLD_READ = 20e-6


class ModelError(ValueError):
    pass


class Line(NamedTuple):
    slope: float
    offset: float

    def __call__(self, value):
        return self.slope * value + self.offset


@dataclass(frozen=True)
class Parameters:
    cr: float                 # F, at the corner
    i_out: float              # A, reference output
    top_load: float           # F
    m1b: Line                 # I_M1B against I_Cs
    m2b: Line                 # I_M2B against I_Cr
    ref: tuple                # (c_s, c_r, o_ref)
    inversion: Line           # I_plus against the mirror's input
    reference: Line           # current of the 32 reference units against I_ref
    weights: tuple            # bit weights b0 .. b7 in units
    half: float               # rounding current into the mirror's input, units
    x_leak: float             # A into x from the DAC at code 0
    hold: dict                # name -> (injection step, droop per second)
    threshold: float          # A
    comparator_noise: float   # A rms in one integrate window, estimate
    hold_noise: tuple         # relative rms of the held current, (Cs side, Cr side), estimate


def ideal_parameters(cr=1e-12, i_out=51.2e-9, standing=24e-9):
    """Nominal sizes with no error: half copies with the standing bias Ib on
    both diodes, a unity mirror, 512 units per I_sum and binary weights."""
    return Parameters(
        cr=cr, i_out=i_out, top_load=TOP_LOAD,
        m1b=Line(0.5, 0.5 * standing), m2b=Line(0.5, 0.5 * standing),
        ref=(0.5, 0.5, 0.0),
        inversion=Line(1.0, 0.0),
        reference=Line(REFERENCE_UNITS / 256, 0.0),
        weights=tuple(float(2 ** bit) for bit in range(BITS)),
        half=HALF_LSB, x_leak=0.0,
        hold={"m1b": (0.0, 0.0), "m2b": (0.0, 0.0), "ref": (0.0, 0.0)},
        threshold=0.0, comparator_noise=0.0, hold_noise=(0.0, 0.0))


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------
def front_end(cs, p):
    """I_Cs = I_out Cs/(Cs + Cr + C_top) and I_Cr = I_out Cr/(Cs + Cr + C_top):
    the charge current splits in proportion to the capacitances on the top
    plate, because the diodes hold sense and the Cr bottom plate still."""
    cs = np.asarray(cs, dtype=float)
    if np.any(~np.isfinite(cs)) or np.any(cs <= 0):
        raise ModelError("electrode capacitance must be positive")
    total = cs + p.cr + p.top_load
    return p.i_out * cs / total, p.i_out * p.cr / total


def held_copies(i_cs, i_cr, p):
    """I_M1B = a_s I_Cs + o_s, I_M2B = a_r I_Cr + o_r and
    I_ref = c_s I_Cs + c_r I_Cr + o_ref, the offsets holding the standing
    bias and its subtraction."""
    c_s, c_r, o_ref = p.ref
    return p.m1b(i_cs), p.m2b(i_cr), c_s * i_cs + c_r * i_cr + o_ref


def hold_factor(p, name, time):
    """H(t) = 1 + e + r (t - t_read): the injection step e of S5 or S6 and
    the droop r from leakage, from the deck's readings after the hold edge."""
    step, rate = p.hold[name]
    return 1.0 + step + rate * (time - HOLD_READ)


def unit_current(i_ref, p):
    """I_u = (rho I_ref + o_u)/32: the PMOS return drives the 32 reference
    units and every unit copies their gate."""
    return p.reference(i_ref) / REFERENCE_UNITS


# ----------------------------------------------------------------------------
# DAC and comparator
# ----------------------------------------------------------------------------
def trial_current(trial, unit, p):
    """sum_k D_k w_k I_u for trial codes D."""
    trial = np.asarray(trial, dtype=int)
    bits = (trial[..., None] >> np.arange(BITS)) & 1
    return bits @ np.asarray(p.weights) * unit


def decision_time(cycle):
    """Middle of the integrate window of bit cycle n (0 for the MSB) from
    the hold edge: n T + 3T/4, the window being the cycle's second half."""
    return cycle * BIT_PERIOD + BIT_PERIOD - INTEGRATE / 2


def sinc_noise(frequency, density, window):
    """Variance of a current noise averaged over a window T:
    integral of S(f) sinc^2(pi f T) df over the spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    weight = np.sinc(frequency * window) ** 2
    return float(np.trapezoid(np.asarray(density) * weight, frequency))


def sampled(m1b, m2b, ref, noise_s, noise_r):
    """Held copies with relative errors on the Cs and Cr hold nodes. M1C and
    M2C share the hold nodes of M1B and M2B at the same size, so ref takes
    the same current errors."""
    return (m1b * (1 + noise_s), m2b * (1 + noise_r),
            ref + noise_s * m1b + noise_r * m2b)


def net_current(m1b, m2b, ref, trial, time, p):
    """I_x for trial codes at a time from the hold edge, and I_u."""
    unit = unit_current(ref * hold_factor(p, "ref", time), p)
    plus = p.inversion(m1b * hold_factor(p, "m1b", time) + p.half * unit)
    minus = m2b * hold_factor(p, "m2b", time)
    return plus - minus - trial_current(trial, unit, p) + p.x_leak, unit


def convert(cs, p, rng=None):
    """Codes for electrodes cs (F). With a numpy Generator, each conversion
    draws the sampled noise of both hold nodes and each decision the
    comparator's noise."""
    cs = np.atleast_1d(np.asarray(cs, dtype=float))
    i_cs, i_cr = front_end(cs, p)
    m1b, m2b, ref = held_copies(i_cs, i_cr, p)
    if rng is not None:
        noise_s = rng.normal(0.0, p.hold_noise[0], cs.shape)
        noise_r = rng.normal(0.0, p.hold_noise[1], cs.shape)
        m1b, m2b, ref = sampled(m1b, m2b, ref, noise_s, noise_r)

    code = np.zeros(cs.shape, dtype=int)
    for cycle, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        net, _ = net_current(m1b, m2b, ref, trial, decision_time(cycle), p)
        if rng is not None:
            net = net + rng.normal(0.0, p.comparator_noise, cs.shape)
        code = np.where(net >= p.threshold, trial, code)
    return code


def noise_lsb(cs, p):
    """Rms noise of each estimate at one electrode, referred to x in LSB:
    (comparator, Cs hold node, Cr hold node). Each held term is the change
    of I_x at the last decision for a relative error of its hold node, over
    I_u."""
    i_cs, i_cr = front_end(cs, p)
    held = held_copies(i_cs, i_cr, p)
    trial = int(convert(cs, p)[0]) | 1
    time = decision_time(BITS - 1)
    base, unit = net_current(*held, trial, time, p)
    step = 1e-4
    side = []
    for noise_s, noise_r in ((step, 0.0), (0.0, step)):
        net, _ = net_current(*sampled(*held, noise_s, noise_r), trial, time, p)
        side.append(abs(net - base) / step / unit)
    return (p.comparator_noise / unit, side[0] * p.hold_noise[0],
            side[1] * p.hold_noise[1])


def electrode(level, cr):
    """Cs whose equation (5) value is level: Cs = Cr (256 + x)/(256 - x)."""
    level = np.asarray(level, dtype=float)
    if np.any(np.abs(level) >= FULL_SCALE):
        raise ModelError("level lies outside -256 .. 256")
    return cr * (FULL_SCALE + level) / (FULL_SCALE - level)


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
