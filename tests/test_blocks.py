# ----------------------------------------------------------------------------
# test_blocks.py  readings of the model's block simulations
# ----------------------------------------------------------------------------
import math
import os
import shutil

import numpy as np
import pytest

from rangecdc import blocks, model

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_blocks_tt")


def ideal_readings():
    """Readings of a circuit with exact half copies, a unity mirror and 512
    units per I_sum, with the standing bias of 24 nA on both diodes."""
    ib = 24e-9
    ics, icr, step = 39.38e-9, 7.88e-9, 2e-9
    idac = (ics + icr) / 2
    r = {"trip_v": 0.65, "cr_f": 1e-12, "iout_a": 51.2e-9, "ics_a": ics,
         "icr_a": icr, "ics_step_a": ics + step, "icr_step_a": icr + step,
         "idac_a": idac, "idac_step_a": 1.1 * idac, "z_sense_hold_ohm": 45e3,
         "z_cr_hold_ohm": 45e3, "x_release_step_v": -1e-3, "droop_span_s": 800e-6}
    points = [(ics, icr, idac), (ics + step, icr, 1.1 * idac), (ics, icr + step, idac)]
    for number, (i_cs, i_cr, i_dac) in enumerate(points):
        m1b, m2b = (i_cs + ib) / 2, (i_cr + ib) / 2
        unit = i_dac / 256
        r[f"i_vis_{number}"] = -m1b
        r[f"i_vxinv_{number}"] = m1b
        r[f"i_vxir_{number}"] = m2b
        r[f"i_vrefh_{number}"] = -(i_cs + i_cr) / 2
        r[f"i_vxdac_{number}"] = 0.0
        r[f"i_vhalf_{number}"] = -0.5 * unit
        r[f"i_vbref_{number}"] = 32 * unit
        for bit in range(8):
            r[f"i_vb{bit}_{number}"] = 2 ** bit * unit
        r[f"i_vbh_{number}"] = unit
        r[f"v_sense_hold_{number}"] = 0.3 + 0.036 * math.log(m1b / ((ics + ib) / 2))
        r[f"v_cr_hold_{number}"] = 0.3 + 0.036 * math.log(m2b / ((icr + ib) / 2))
    for name, value in (("vis", -31.7e-9), ("vxir", 15.9e-9), ("vrefh", -23.6e-9)):
        r[f"i_{name}_tracked"] = value
        r[f"i_{name}_early"] = value * 1.001
        r[f"i_{name}_late"] = value * (1.001 - 0.0008)
    return r


def white_spectra(node=None, transfer=None):
    """Flat current noise into x through 150 fF, and the diode nodes' noise
    and hold transfer, by default 1e-7 V/rtHz up to 10 kHz and a flat
    transfer."""
    frequency = np.logspace(-1, 10, 111)
    current = np.full_like(frequency, 2e-13)
    impedance = 1 / (2 * math.pi * frequency * 150e-15)
    if node is None:
        node = np.where(frequency < 1e4, 1e-7, 1e-11)
    if transfer is None:
        transfer = np.ones_like(frequency)
    return {"noise_x.txt": {"frequency": frequency, "inoise_spectrum": current,
                            "onoise_spectrum": current * impedance},
            "noise_sense.txt": {"frequency": frequency, "onoise_spectrum": node},
            "noise_cr_bottom.txt": {"frequency": frequency, "onoise_spectrum": node},
            "transfer_sense_hold.txt": {"frequency": frequency, "transfer": transfer},
            "transfer_cr_hold.txt": {"frequency": frequency, "transfer": transfer}}


def tokens(readings):
    return [word for name, value in readings.items() for word in (name, repr(value))]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_readings_give_ideal_parameters():
    p, _ = blocks.parameters(blocks.parse_readings(tokens(ideal_readings())),
                             white_spectra(), 27.0)
    assert p.m1b.slope == pytest.approx(0.5)
    assert p.m1b.offset == pytest.approx(12e-9)
    assert p.m2b.slope == pytest.approx(0.5)
    assert p.ref == pytest.approx((0.5, 0.5, 0.0), abs=1e-15)
    assert p.inversion.slope == pytest.approx(1.0)
    assert p.reference.slope == pytest.approx(1 / 8)
    assert p.weights == pytest.approx(tuple(2.0 ** bit for bit in range(8)))
    assert p.half == pytest.approx(0.5)
    assert p.hold["m1b"] == pytest.approx((0.001, -1.0))
    # C_x 150 fF and a 1 mV fall of x: +3 pA over 50 us
    assert p.threshold == pytest.approx(150e-15 * 1e-3 / 50e-6, rel=0.01)
    # white 2e-13 A/rtHz through a 50 us window: 2e-13/sqrt(1e-4 s)
    assert p.comparator_noise == pytest.approx(2e-13 / math.sqrt(2 * 50e-6), rel=0.02)


def test_ideal_readings_convert_as_equation_5():
    p, _ = blocks.parameters(blocks.parse_readings(tokens(ideal_readings())),
                             white_spectra(), 27.0)
    for cs, code in ((1.5e-12, 51), (5e-12, 171), (20e-12, 232)):
        assert model.convert(cs, p)[0] == code


def test_hold_noise_is_kt_over_c_and_the_diode_node():
    p, sources = blocks.parameters(blocks.parse_readings(tokens(ideal_readings())),
                                   white_spectra(), 27.0)
    kt = 1.380649e-23 * 300.15
    c_hold = 1 / (2 * math.pi * 1e6 * 45e3)
    node = 1e-14 * 1e4
    assert sources["c_sense_hold_f"] == pytest.approx(c_hold)
    assert sources["v_noise_sense_hold_v"] == pytest.approx(math.sqrt(kt / c_hold + node),
                                                            rel=0.02)
    assert p.hold_noise[0] == pytest.approx(sources["v_noise_sense_hold_v"] / 0.036,
                                            rel=0.01)


def test_held_noise_is_white_noise_through_the_hold_band_and_kt_over_c():
    # 1e-7 V/rtHz at every frequency through one pole at 1 MHz keeps
    # (1e-7)^2 pi/2 1e6 = 1.571e-8 V^2; kT/C of 2 pF at 27 C is 2.072e-9 V^2.
    # The flat floor to 10 GHz would add 1e-4 V^2 if the band were ignored.
    frequency = white_spectra()["noise_x.txt"]["frequency"]
    pole = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)
    readings = ideal_readings()
    readings["z_sense_hold_ohm"] = readings["z_cr_hold_ohm"] = 1 / (2 * math.pi * 1e6 * 2e-12)
    p, sources = blocks.parameters(
        blocks.parse_readings(tokens(readings)),
        white_spectra(node=np.full_like(frequency, 1e-7), transfer=pole), 27.0)
    diode = 1e-14 * math.pi / 2 * 1e6
    ktc = 1.380649e-23 * 300.15 / 2e-12
    for side in ("sense", "cr"):
        assert sources[f"c_{side}_hold_f"] == pytest.approx(2e-12)
        assert sources[f"v_noise_{side}_diode_v"] ** 2 == pytest.approx(diode, rel=0.05)
        assert sources[f"v_noise_{side}_ktc_v"] ** 2 == pytest.approx(ktc, rel=1e-6)
        assert sources[f"v_noise_{side}_hold_v"] ** 2 == pytest.approx(diode + ktc, rel=0.05)
    assert p.hold_noise[0] == pytest.approx(math.sqrt(diode + ktc) / 0.036, rel=0.05)


def test_noise_and_transfer_on_other_frequencies_fail():
    spectra = white_spectra()
    spectra["transfer_cr_hold.txt"]["frequency"] = \
        spectra["transfer_cr_hold.txt"]["frequency"] * 1.01
    with pytest.raises(model.ModelError, match="same frequencies"):
        blocks.parameters(blocks.parse_readings(tokens(ideal_readings())), spectra, 27.0)


def test_recorded_tt_case_reads():
    words = open(os.path.join(CASE, "case.txt")).read().split()
    spectra = {name: blocks.read_spectrum(os.path.join(CASE, name), columns)
               for name, columns in blocks.SPECTRA.items()}
    p, sources = blocks.parameters(blocks.parse_readings(words), spectra, 27.0)
    assert p.cr == pytest.approx(1e-12, rel=0.01)
    assert p.m1b.slope == pytest.approx(0.5, rel=0.01)
    assert p.inversion.slope == pytest.approx(1.0, rel=0.01)
    assert 50e-15 < sources["c_x_f"] < 500e-15
    for cs, code in ((1.5e-12, 51), (5e-12, 171), (20e-12, 231)):
        assert model.convert(cs, p)[0] == code


# ----------------------------------------------------------------------------
# Damaged readings
# ----------------------------------------------------------------------------
def test_missing_reading_fails():
    readings = ideal_readings()
    del readings["i_vb3_0"]
    with pytest.raises(model.ModelError, match="i_vb3_0"):
        blocks.parse_readings(tokens(readings))


def test_truncated_case_fails():
    with pytest.raises(model.ModelError):
        blocks.parse_readings(tokens(ideal_readings())[:-1])


@pytest.mark.parametrize("value", ["nan", "1.2.3", "", "inf"])
def test_garbled_value_fails(value):
    words = tokens(ideal_readings())
    words[words.index("cr_f") + 1] = value
    with pytest.raises(model.ModelError):
        blocks.parse_readings([word for word in words if word])


def test_reading_written_twice_fails():
    words = tokens(ideal_readings()) + ["cr_f", "1e-12"]
    with pytest.raises(model.ModelError):
        blocks.parse_readings(words)


def test_step_that_did_not_move_fails():
    readings = ideal_readings()
    readings["ics_step_a"] = readings["ics_a"]
    with pytest.raises(model.ModelError):
        blocks.parameters(blocks.parse_readings(tokens(readings)), white_spectra(), 27.0)


@pytest.mark.parametrize("damage", ["truncate", "garble", "header", "fall"])
def test_damaged_spectrum_fails(tmp_path, damage):
    name = "noise_x.txt"
    path = tmp_path / name
    shutil.copy(os.path.join(CASE, name), path)
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:5]
    elif damage == "garble":
        lines[20] = lines[20].replace("e", "x", 1)
    elif damage == "header":
        lines[0] = "frequency inoise_spectrum"
    else:
        lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        blocks.read_spectrum(str(path), blocks.SPECTRA[name])


def test_missing_temperature_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(model.ModelError):
        blocks.temperature_from_environment()
