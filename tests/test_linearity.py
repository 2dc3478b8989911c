# ----------------------------------------------------------------------------
# test_linearity.py  transitions, DNL, INL and ENOB of the model
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np
import pytest

from rangecdc import linearity, model


def test_ideal_transitions_sit_half_an_lsb_below_each_code():
    levels, codes = linearity.sweep(model.ideal_parameters())
    codes_of, levels_of = linearity.transitions(levels, codes)
    assert codes_of[0] == 1 and codes_of[-1] == 255
    assert np.allclose(levels_of, codes_of - 0.5, atol=linearity.SWEEP_STEP)


def test_ideal_model_has_no_dnl_or_inl():
    lines = dict(line.split(" = ") for line in
                 linearity.figures(model.ideal_parameters()))
    assert float(lines["dnl_lsb"]) < 0.03
    assert float(lines["inl_lsb"]) < 0.03
    assert float(lines["offset_lsb"]) == pytest.approx(0.0, abs=0.03)
    assert int(lines["codes_unreached"]) == 0


def test_half_unit_on_bit_4_gives_its_dnl():
    # bit 4 at 16.5 units widens code 15 by half an LSB and narrows code 31
    weights = list(model.ideal_parameters().weights)
    weights[4] = 16.5
    p = dataclasses.replace(model.ideal_parameters(), weights=tuple(weights))
    levels, codes = linearity.sweep(p)
    codes_of, levels_of = linearity.transitions(levels, codes)
    dnl, inl, gain, _ = linearity.dnl_inl(codes_of, levels_of)
    at = {int(code): value for code, value in zip(codes_of[:-1], dnl)}
    assert at[15] == pytest.approx(0.5, abs=0.03)
    assert at[31] == pytest.approx(-0.5, abs=0.03)
    assert gain > 1


def test_reference_bend_gives_inl():
    # M1C at 0.45 against M2C at 0.5 bends the transfer by a few LSB
    p = dataclasses.replace(model.ideal_parameters(), ref=(0.45, 0.5, 0.0))
    lines = dict(line.split(" = ") for line in linearity.figures(p))
    assert float(lines["inl_lsb"]) > 1.0


def test_missing_code_reads_minus_one():
    levels = np.arange(0, 10, 0.25)
    codes = np.floor(levels + 0.5).astype(int)
    codes[(codes == 5)] = 4
    codes_of, levels_of = linearity.transitions(levels, codes)
    dnl, _, _, _ = linearity.dnl_inl(codes_of, levels_of)
    at = {int(code): value for code, value in zip(codes_of[:-1], dnl)}
    assert at[5] == pytest.approx(-1.0, abs=0.2)


@pytest.mark.parametrize("values, labels, expected", [
    ([0.2, -0.7, 0.5], [1, 2, 3], (0.7, 2)),
    ([0.5, -0.7, 0.2], [3, 2, 1], (0.7, 2)),
    ([-0.1, 0.3], [8, 9], (0.3, 9)),
    ([0.3, -0.1], [9, 8], (0.3, 9)),
])
def test_worst_in_both_orders(values, labels, expected):
    assert linearity.worst_at(values, labels) == expected


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(model.ModelError):
        linearity.worst_at([], [])
    with pytest.raises(model.ModelError):
        linearity.worst_at([0.1, float("nan")], [1, 2])


def test_unequal_sweep_steps_fail():
    with pytest.raises(model.ModelError):
        linearity.transitions([0, 1, 3, 4], [0, 1, 2, 3])


def test_sweep_of_two_codes_fails():
    with pytest.raises(model.ModelError):
        linearity.transitions([0, 1, 2], [0, 0, 1])


def test_ideal_quantizer_enob_is_near_eight_bits():
    value = linearity.enob(model.ideal_parameters(), 0.5, 254.5)
    assert value == pytest.approx(7.95, abs=0.1)


def test_noise_of_one_lsb_costs_about_two_bits():
    # 1 LSB rms against 0.29 of quantization: 8 - log2(1.04/0.29), about 6.2
    p = model.ideal_parameters()
    unit = 51.2e-9 / 512
    noisy = dataclasses.replace(p, comparator_noise=1.0 * unit)
    assert 5.6 < linearity.enob(noisy, 0.5, 254.5) < 6.8


def test_sine_without_room_fails():
    with pytest.raises(model.ModelError):
        linearity.enob(model.ideal_parameters(), 10.0, 11.0)


def test_record_without_error_fails():
    with pytest.raises(model.ModelError):
        linearity.sinad_db(np.sin(2 * np.pi * 7 * np.arange(64) / 64), 7)
