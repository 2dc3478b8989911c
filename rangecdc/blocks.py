# ----------------------------------------------------------------------------
# blocks.py  block simulations that parameterise the converter model
# ----------------------------------------------------------------------------
"""Runs benches/model_blocks.sp for one corner and mismatch draw and turns
its readings into model parameters.

The deck writes case.txt as name and value pairs, three noise spectra and
the transfer from each diode node to its hold node (frequency, then one or
two columns, with a header line of names). Every reading the parameters
need must be present once and finite; anything else is an error.
"""
import math
import os
import re

import numpy as np

from rangecdc import ngspice
from rangecdc.model import (BITS, INTEGRATE, Line, ModelError,
                            Parameters, TOP_LOAD, REFERENCE_UNITS, sinc_noise)

DECK = "benches/model_blocks.sp"
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
CAPACITANCE_FREQUENCY = 10e3
HOLD_IMPEDANCE_FREQUENCY = 1e6
NAME = re.compile(r"^[a-z][a-z0-9_]*$")

POINT_NAMES = ["vis", "vxinv", "vxir", "vrefh", "vxdac", "vhalf", "vbref"] + \
              [f"vb{bit}" for bit in range(BITS - 1, -1, -1)] + ["vbh"]
SCALARS = ["trip_v", "cr_f", "iout_a", "ics_a", "icr_a", "ics_step_a",
           "icr_step_a", "idac_a", "idac_step_a", "z_sense_hold_ohm",
           "z_cr_hold_ohm", "x_release_step_v", "droop_span_s"]
READINGS = SCALARS + \
    [f"i_{name}_{point}" for point in range(3) for name in POINT_NAMES] + \
    [f"v_{node}_{point}" for point in range(3) for node in ("sense_hold", "cr_hold")] + \
    [f"i_{name}_{when}" for name in ("vis", "vxir", "vrefh")
     for when in ("tracked", "early", "late")]
SPECTRA = {"noise_x.txt": ["frequency", "inoise_spectrum", "onoise_spectrum"],
           "noise_sense.txt": ["frequency", "onoise_spectrum"],
           "noise_cr_bottom.txt": ["frequency", "onoise_spectrum"],
           "transfer_sense_hold.txt": ["frequency", "transfer"],
           "transfer_cr_hold.txt": ["frequency", "transfer"]}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def parse_readings(tokens):
    """Name and value pairs of case.txt, every required reading once."""
    if len(tokens) % 2:
        raise ModelError(f"case.txt holds {len(tokens)} words, not pairs")
    readings = {}
    for name, text in zip(tokens[0::2], tokens[1::2]):
        if not NAME.match(name):
            raise ModelError(f"case.txt: {name!r} is not a reading name")
        if name in readings:
            raise ModelError(f"case.txt: {name} is written twice")
        try:
            value = float(text)
        except ValueError as error:
            raise ModelError(f"case.txt: {name} = {text!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"case.txt: {name} is {text}")
        readings[name] = value
    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise ModelError(f"case.txt lacks {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return readings


def read_spectrum(path, columns):
    """Columns of a wrdata file with its header line; frequency must rise."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != columns:
        raise ModelError(f"{path}: header is not {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: a value is not a number") from error
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(columns):
        raise ModelError(f"{path}: expected rows of {len(columns)} values")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise ModelError(f"{path}: a value is not finite and positive")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ModelError(f"{path}: frequency does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def integrate(frequency, density):
    """Integral of a density over a rising frequency grid (trapezoid)."""
    return float(np.trapezoid(density, frequency))


def held_variance(diode, transfer):
    """Variance of the diode node's noise that the hold node keeps when its
    switch opens: the output-noise density through the measured transfer
    to the hold node, so only the band that the hold node passes counts."""
    frequency = diode["frequency"]
    if frequency.shape != transfer["frequency"].shape or \
            not np.allclose(frequency, transfer["frequency"], rtol=1e-6):
        raise ModelError("noise and transfer are not on the same frequencies")
    return integrate(frequency, (diode["onoise_spectrum"] * transfer["transfer"]) ** 2)


def interpolate_log(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def _line(x0, y0, x1, y1, what):
    if x1 == x0:
        raise ModelError(f"{what}: no step")
    slope = (y1 - y0) / (x1 - x0)
    return Line(slope, y0 - slope * x0)


def _hold(readings, name, sign):
    tracked = sign * readings[f"i_{name}_tracked"]
    early = sign * readings[f"i_{name}_early"]
    late = sign * readings[f"i_{name}_late"]
    if not tracked > 0:
        raise ModelError(f"{name}: tracked current {tracked:g} A is not positive")
    span = readings["droop_span_s"]
    if not span > 0:
        raise ModelError("droop span is not positive")
    return (early / tracked - 1, (late - early) / tracked / span)


def parameters(readings, spectra, temperature):
    """Model parameters from the deck's readings, with their sources."""
    r = readings
    m1b = [-r[f"i_vis_{p}"] for p in range(3)]
    m2b = [r[f"i_vxir_{p}"] for p in range(3)]
    ref = [-r[f"i_vrefh_{p}"] for p in range(3)]
    plus = [r[f"i_vxinv_{p}"] for p in range(3)]
    units = [r[f"i_vbref_{p}"] for p in range(3)]
    ics, icr = r["ics_a"], r["icr_a"]
    ics_step, icr_step = r["ics_step_a"], r["icr_step_a"]
    for name, values in (("M1B", m1b), ("M2B", m2b), ("ref", ref),
                         ("inversion mirror", plus), ("reference units", units)):
        if min(values) <= 0:
            raise ModelError(f"{name} current is not positive")

    if not (ics_step > ics and icr_step > icr and r["idac_step_a"] > r["idac_a"]):
        raise ModelError("a step of the diode or reference currents did not rise")
    ref_cs = (ref[1] - ref[0]) / (ics_step - ics)
    ref_cr = (ref[2] - ref[0]) / (icr_step - icr)
    unit0 = units[0] / REFERENCE_UNITS
    weights = tuple(r[f"i_vb{bit}_0"] / unit0 for bit in range(BITS))
    if min(weights) <= 0:
        raise ModelError("a bit current is not positive")

    # gm/I = d ln I / dV of each held copy, from its step
    for side, point in (("sense", 1), ("cr", 2)):
        if not r[f"v_{side}_hold_{point}"] - r[f"v_{side}_hold_0"] > 1e-6:
            raise ModelError(f"{side} hold node did not rise with its diode current")
    gm_s = math.log(m1b[1] / m1b[0]) / (r["v_sense_hold_1"] - r["v_sense_hold_0"])
    gm_r = math.log(m2b[2] / m2b[0]) / (r["v_cr_hold_2"] - r["v_cr_hold_0"])
    kt = BOLTZMANN * (temperature + CELSIUS)
    c_hold_s = 1 / (2 * math.pi * HOLD_IMPEDANCE_FREQUENCY * r["z_sense_hold_ohm"])
    c_hold_r = 1 / (2 * math.pi * HOLD_IMPEDANCE_FREQUENCY * r["z_cr_hold_ohm"])
    diode_s = held_variance(spectra["noise_sense.txt"], spectra["transfer_sense_hold.txt"])
    diode_r = held_variance(spectra["noise_cr_bottom.txt"], spectra["transfer_cr_hold.txt"])
    var_s = diode_s + kt / c_hold_s
    var_r = diode_r + kt / c_hold_r

    x = spectra["noise_x.txt"]
    impedance = x["onoise_spectrum"] / x["inoise_spectrum"]
    c_x = 1 / (2 * math.pi * CAPACITANCE_FREQUENCY
               * interpolate_log(x["frequency"], impedance, CAPACITANCE_FREQUENCY))

    values = Parameters(
        cr=r["cr_f"],
        i_out=r["iout_a"],
        top_load=TOP_LOAD,
        m1b=_line(ics, m1b[0], ics_step, m1b[1], "M1B"),
        m2b=_line(icr, m2b[0], icr_step, m2b[2], "M2B"),
        ref=(ref_cs, ref_cr, ref[0] - ref_cs * ics - ref_cr * icr),
        inversion=_line(m1b[0], plus[0], m1b[1], plus[1], "inversion mirror"),
        reference=_line(r["idac_a"], units[0], r["idac_step_a"], units[1], "return"),
        weights=weights,
        half=-r["i_vhalf_0"] / unit0,
        x_leak=r["i_vxdac_0"],
        hold={"m1b": _hold(r, "vis", -1), "m2b": _hold(r, "vxir", 1),
              "ref": _hold(r, "vrefh", -1)},
        threshold=-c_x * r["x_release_step_v"] / INTEGRATE,
        comparator_noise=math.sqrt(sinc_noise(x["frequency"], x["inoise_spectrum"] ** 2,
                                              INTEGRATE)),
        hold_noise=(math.sqrt(var_s) * gm_s, math.sqrt(var_r) * gm_r),
    )
    sources = {
        "c_x_f": c_x, "c_sense_hold_f": c_hold_s, "c_cr_hold_f": c_hold_r,
        "v_noise_sense_diode_v": math.sqrt(diode_s), "v_noise_cr_diode_v": math.sqrt(diode_r),
        "v_noise_sense_ktc_v": math.sqrt(kt / c_hold_s), "v_noise_cr_ktc_v": math.sqrt(kt / c_hold_r),
        "v_noise_sense_hold_v": math.sqrt(var_s), "v_noise_cr_hold_v": math.sqrt(var_r),
        "gm_over_i_sense_per_v": gm_s, "gm_over_i_cr_per_v": gm_r,
        "trip_v": r["trip_v"],
    }
    return values, sources


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def temperature_from_environment():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise ModelError("SIGNOFF_TEMP is not set; run under signoff") from error
    except ValueError as error:
        raise ModelError("SIGNOFF_TEMP is not a number") from error


def simulate(folder, header, netlist, root):
    """Runs the deck in folder/blocks and returns (Parameters, sources)."""
    with open(os.path.join(root, DECK)) as handle:
        template = handle.read()
    deck = ngspice.case_deck(template, root, header, netlist, {})
    run_folder = os.path.join(folder, "blocks")
    try:
        tokens = ngspice.run_case(run_folder, deck)
    except ngspice.RunError as error:
        raise ModelError(str(error)) from error
    spectra = {name: read_spectrum(os.path.join(run_folder, name), columns)
               for name, columns in SPECTRA.items()}
    return parameters(parse_readings(tokens), spectra, temperature_from_environment())
