# ----------------------------------------------------------------------------
# linearity.py  DNL, INL and ENOB of the converter model
# ----------------------------------------------------------------------------
"""Command bench: simulates the blocks of one corner and mismatch draw
(rangecdc.blocks), then judges the model's transfer.

The input is x = 256 (Cs - Cr)/(Cs + Cr) with the corner's Cr, swept from
40 LSB below code 0 to the top of the range (Cs of about 5000 Cr) in steps
of 1/64 LSB. A code's
transition is where the sweep has passed all samples of lower codes, so a
non-monotonic transfer still gives one transition per code. The DNL of
code k is (T_k+1 - T_k)/G - 1, and the INL of transition k is its distance
from the best-fit straight line T = G k + T_0 in units of G. Codes the
sweep does not reach at either end are left out and their number printed:
with mismatch the untrimmed gain can put the top codes beyond any
electrode.
The ENOB comes from a sine of x that fills the codes the converter reaches,
1 LSB inside its first and last transitions, through the model with the
estimated noise of the comparator and both hold nodes; it is not scaled to
the full 256 codes. It is an estimate, as are the noise figures printed
beside it, each noise term referred to x at 1.5 pF. The untrimmed error is
the code's distance from equation (5) at 1.5, 5 and 20 pF, without noise.
"""
import argparse
import math
import os
import sys

import numpy as np

from rangecdc import blocks, ngspice
from rangecdc.codes import FULL_SCALE, ideal_code
from rangecdc.model import ModelError, convert, electrode, noise_lsb

SWEEP_LOW = -40.0
SWEEP_HIGH = 255.9
SWEEP_STEP = 1 / 64
SINE_SAMPLES = 4096
SINE_CYCLES = 127
# the sine stays this far inside the first and last transitions reached
SINE_MARGIN = 1.0
NOISE_SEED = 1
# a model that resolves fewer transitions than this is taken as broken
LEAST_TRANSITIONS = 128
ELECTRODES = (("1p5", 1.5e-12), ("5p", 5e-12), ("20p", 20e-12))
NOISE_ELECTRODE = ("1p5", 1.5e-12)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def sweep(parameters, low=SWEEP_LOW, high=SWEEP_HIGH, step=SWEEP_STEP):
    levels = np.arange(low, high, step)
    return levels, convert(electrode(levels, parameters.cr), parameters)


def transitions(levels, codes):
    """Transition levels T_k for the codes above the lowest reached up to
    the highest reached: the first level plus the sweep step times the
    number of samples below code k."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if levels.size < 2 or levels.size != codes.size:
        raise ModelError("a sweep needs as many codes as levels, at least two")
    steps = np.diff(levels)
    if not np.allclose(steps, steps[0]) or steps[0] <= 0:
        raise ModelError("sweep levels must rise in equal steps")
    lowest, highest = int(codes.min()), int(codes.max())
    if highest - lowest < 2:
        raise ModelError("the sweep reaches fewer than three codes")
    counts = np.bincount(codes - lowest, minlength=highest - lowest + 1)
    below = np.cumsum(counts)[:-1]
    first = levels[0] - steps[0] / 2
    return np.arange(lowest + 1, highest + 1), first + steps[0] * below


def dnl_inl(codes_of, levels_of):
    """DNL of codes with both transitions known and INL of every
    transition, in LSB of the best-fit gain, with that gain and offset."""
    k = np.asarray(codes_of, dtype=float)
    t = np.asarray(levels_of, dtype=float)
    if k.size < 3:
        raise ModelError("fewer than three transitions")
    gain, offset = np.polyfit(k, t, 1)
    if not gain > 0:
        raise ModelError("the transfer does not rise")
    dnl = np.diff(t) / gain - 1
    inl = (t - (gain * k + offset)) / gain
    return dnl, inl, gain, offset


def worst_at(values, labels):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(~np.isfinite(values)):
        raise ModelError("no finite values to judge")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), labels[index]


# ----------------------------------------------------------------------------
# Sine
# ----------------------------------------------------------------------------
def sinad_db(samples, cycles):
    """Signal to noise and distortion of a coherent record: the power of
    the signal's bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if not 0 < cycles < spectrum.size - 1:
        raise ModelError("sine bin lies outside the spectrum")
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if not signal > 0 or not rest > 0:
        raise ModelError("sine record has no signal or no error")
    return 10 * math.log10(signal / rest)


def enob(parameters, low, high, seed=NOISE_SEED):
    """(SINAD - 1.76 dB)/6.02 of a sine of x between low and high."""
    if not high - low > 2 * SINE_MARGIN:
        raise ModelError("no room for the sine")
    centre = (low + high) / 2
    amplitude = (high - low) / 2 - SINE_MARGIN
    phase = 2 * math.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    levels = centre + amplitude * np.sin(phase)
    codes = convert(electrode(levels, parameters.cr), parameters,
                    np.random.default_rng(seed))
    return (sinad_db(codes, SINE_CYCLES) - 1.76) / 6.02


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(parameters):
    levels, codes = sweep(parameters)
    codes_of, levels_of = transitions(levels, codes)
    if codes_of.size < LEAST_TRANSITIONS:
        raise ModelError(f"the sweep gives only {codes_of.size} transitions")
    dnl, inl, gain, offset = dnl_inl(codes_of, levels_of)
    dnl_worst, dnl_code = worst_at(dnl, codes_of[:-1])
    inl_worst, inl_code = worst_at(inl, codes_of)
    unreached = int(FULL_SCALE - 1 - codes_of[-1] + codes_of[0] - 1)

    labels = [label for label, _ in ELECTRODES]
    errors = [float(convert(cs, parameters)[0] - ideal_code(cs, parameters.cr))
              for _, cs in ELECTRODES]
    untrimmed, _ = worst_at(errors, labels)

    lines = [f"untrimmed_error_lsb_{label} = {error:.3f}"
             for label, error in zip(labels, errors)]

    label, cs = NOISE_ELECTRODE
    terms = noise_lsb(cs, parameters)
    names = ("comparator", "hold_cs", "hold_cr")
    lines += [f"noise_{name}_lsb_{label}_estimate = {value:.3f}"
              for name, value in zip(names, terms)]
    lines.append(f"noise_lsb_{label}_estimate = {math.sqrt(sum(t * t for t in terms)):.3f}")
    return lines + [f"untrimmed_error_lsb = {untrimmed:.3f}",
                    f"dnl_lsb = {dnl_worst:.4f}",
                    f"dnl_code = {dnl_code}",
                    f"inl_lsb = {inl_worst:.4f}",
                    f"inl_code = {inl_code}",
                    f"gain_error_pct = {100 * (gain - 1):.4f}",
                    f"offset_lsb = {offset + 0.5:.4f}",
                    f"codes_unreached = {unreached}",
                    f"enob_bits = {enob(parameters, levels_of[0], levels_of[-1]):.3f}"]


def parameter_lines(parameters, sources):
    """Model parameters with the block simulation each comes from."""
    p = parameters
    c_s, c_r, o_ref = p.ref
    rows = [
        ("cr_pf", p.cr * 1e12, "sc_interface XCR at the corner"),
        ("iout_na", p.i_out * 1e9, "iref_source output, operating point"),
        ("gain_m1b_pct", 100 * (p.m1b.slope / 0.5 - 1), "sc_interface M1B, Cs-diode step"),
        ("gain_m2b_pct", 100 * (p.m2b.slope / 0.5 - 1), "sc_interface M2B, Cr-diode step"),
        ("gain_m1c_pct", 100 * (c_s / 0.5 - 1), "sc_interface M1C into ref, Cs-diode step"),
        ("gain_m2c_pct", 100 * (c_r / 0.5 - 1), "sc_interface M2C into ref, Cr-diode step"),
        ("offset_ref_na", o_ref * 1e9, "ref at the 5 pF point less its copies"),
        ("gain_inv_pct", 100 * (p.inversion.slope - 1), "inversion_mirror, Cs-diode step"),
        ("gain_return_pct", 100 * (p.reference.slope * 8 - 1), "dac_steer return, reference step"),
        ("half_units", p.half, "dac_steer half-LSB split"),
        ("x_leak_pa", p.x_leak * 1e12, "dac_steer output at code 0"),
        ("threshold_pa", p.threshold * 1e12, "comparator release step times C_x over 50 us"),
        ("comparator_noise_pa_estimate", p.comparator_noise * 1e12,
         "noise of x with its devices, comparator open, through a 50 us window"),
        ("hold_noise_cs_pct_estimate", 100 * p.hold_noise[0],
         "sense node noise through the hold node's band, and kT/C, times gm/I"),
        ("hold_noise_cr_pct_estimate", 100 * p.hold_noise[1],
         "Cr diode node noise through the hold node's band, and kT/C, times gm/I"),
    ]
    for name in ("m1b", "m2b", "ref"):
        step, rate = p.hold[name]
        rows.append((f"injection_{name}_ppm", 1e6 * step, "hold-edge transient, 20 us after"))
        rows.append((f"droop_{name}_ppm_per_ms", 1e3 * rate, "hold-edge transient, 20 to 820 us"))
    for bit, weight in enumerate(p.weights):
        rows.append((f"weight_b{bit}_error_pct", 100 * (weight / 2 ** bit - 1),
                     "dac_array bit line over the reference units"))
    for name, value in sources.items():
        rows.append((name, value, "model_blocks.sp"))
    return [f"{name:32s} {value:14.6g}  {source}" for name, value, source in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        folder, header, netlist = ngspice.signoff_environment()
        parameters, sources = blocks.simulate(folder, header, netlist, os.getcwd())
        table = parameter_lines(parameters, sources)
        with open(os.path.join(folder, "parameters.txt"), "w") as handle:
            handle.write("\n".join(table) + "\n")
        lines = figures(parameters)
    except (ModelError, ngspice.RunError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print("\n".join(table), file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
