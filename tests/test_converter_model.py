# ----------------------------------------------------------------------------
# test_converter_model.py  converter model from its block currents
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np
import pytest

from rangecdc import model
from rangecdc.codes import ideal_code

LEVELS = np.array([-0.6, 0.3, 0.7, 51.2, 63.45, 63.55, 127.49, 127.51,
                   170.67, 191.8, 231.62, 254.4, 254.6])


def codes(parameters, levels=LEVELS):
    return model.convert(model.electrode(levels, parameters.cr), parameters)


def test_ideal_parameters_round_equation_5():
    p = model.ideal_parameters()
    expected = [max(0, min(255, int(np.floor(level + 0.5)))) for level in LEVELS]
    assert codes(p).tolist() == expected


def test_ideal_model_gives_equation_5_at_the_specified_electrodes():
    p = model.ideal_parameters(cr=1.1e-12)
    for cs in (1.5e-12, 5e-12, 20e-12):
        assert model.convert(cs, p)[0] == round(ideal_code(cs, 1.1e-12))


def test_top_plate_load_cancels():
    heavy = dataclasses.replace(model.ideal_parameters(), top_load=20e-12)
    assert codes(heavy).tolist() == codes(model.ideal_parameters()).tolist()


def test_front_end_split():
    p = model.ideal_parameters()
    i_cs, i_cr = model.front_end(4e-12, p)
    assert i_cs == pytest.approx(51.2e-9 * 4 / 5.57)
    assert i_cr == pytest.approx(51.2e-9 * 1 / 5.57)


def test_unit_current_is_a_512th_of_the_sum():
    p = model.ideal_parameters()
    i_cs, i_cr = model.front_end(5e-12, p)
    _, _, ref = model.held_copies(i_cs, i_cr, p)
    assert model.unit_current(ref, p) == pytest.approx((i_cs + i_cr) / 512)


def test_reference_gain_scales_the_levels():
    # 2 % more unit current puts x = 200 at 196
    p = dataclasses.replace(model.ideal_parameters(),
                            reference=model.Line(1.02 * 32 / 256, 0.0))
    assert codes(p, np.array([200.0]))[0] == 196
    assert codes(p, np.array([50.0]))[0] == 49


def test_mirror_gain_raises_the_levels():
    p = dataclasses.replace(model.ideal_parameters(), inversion=model.Line(1.01, 0.0))
    # I_plus = 1.01 (I_Cs + Ib)/2 adds 1 % of 31.7 nA, about 3.4 LSB at 5 pF
    level = ideal_code(5e-12, 1e-12)
    assert model.convert(5e-12, p)[0] == int(np.floor(level + 0.5 + 3.43))


def test_threshold_sign():
    # a threshold of +1 unit needs one unit more at x, so codes fall by one
    p = model.ideal_parameters()
    unit = (51.2e-9 * 6 / 6.57) / 512
    higher = dataclasses.replace(p, threshold=1.0 * unit)
    lower = dataclasses.replace(p, threshold=-1.0 * unit)
    level = np.array([170.2])
    assert codes(higher, level)[0] == 169
    assert codes(lower, level)[0] == 171


def test_held_current_droop_lowers_late_decisions_only():
    p = model.ideal_parameters()
    drooping = dataclasses.replace(p, hold={"m1b": (0.0, -20.0), "m2b": (0.0, 0.0),
                                            "ref": (0.0, 0.0)})
    # 2 % per ms of (I_Cs + Ib)/2 at the LSB decision, about 0.8 ms after the hold
    level = np.array([170.3])
    assert codes(drooping, level)[0] < codes(p, level)[0]
    assert model.hold_factor(drooping, "m1b", model.HOLD_READ) == 1.0


def test_decision_times_are_window_middles():
    assert model.decision_time(0) == pytest.approx(75e-6)
    assert model.decision_time(7) == pytest.approx(775e-6)


def test_bit_weight_moves_its_transitions():
    weights = list(model.ideal_parameters().weights)
    weights[4] = 16.5
    p = dataclasses.replace(model.ideal_parameters(), weights=tuple(weights))
    assert codes(p, np.array([15.8]))[0] == 15
    assert codes(p, np.array([16.2]))[0] == 16


def test_sinc_noise_of_white_current_is_density_over_twice_the_window():
    frequency = np.logspace(-1, 8, 4000)
    density = np.full_like(frequency, 4e-26)
    variance = model.sinc_noise(frequency, density, 50e-6)
    assert variance == pytest.approx(4e-26 / (2 * 50e-6), rel=0.01)


def test_noise_is_reproducible_and_spreads_codes():
    p = dataclasses.replace(model.ideal_parameters(), comparator_noise=40e-12)
    levels = np.full(400, 100.5)
    first = model.convert(model.electrode(levels, p.cr), p, np.random.default_rng(3))
    second = model.convert(model.electrode(levels, p.cr), p, np.random.default_rng(3))
    assert first.tolist() == second.tolist()
    assert set(first.tolist()) >= {100, 101}


def test_noise_terms_at_1p5_pf_follow_the_held_currents():
    # I_Cs 25.02 nA and I_Cr 16.68 nA with 24 nA standing bias, I_u 81.44 pA
    # and code 51: a held error moves its copy and ref, which M1C or M2C
    # shares, so x sees (I + Ib)/2 (1 -/+ (51 - 1/2)/256) of it over I_u.
    p = dataclasses.replace(model.ideal_parameters(), comparator_noise=10e-12,
                            hold_noise=(1e-3, 2e-3))
    i_cs, i_cr = model.front_end(1.5e-12, p)
    unit = (i_cs + i_cr) / 2 / 256
    lean = (51 - 0.5) / 256
    comparator, held_s, held_r = model.noise_lsb(1.5e-12, p)
    assert comparator == pytest.approx(10e-12 / unit, rel=1e-3)
    assert held_s == pytest.approx(1e-3 * (i_cs + 24e-9) / 2 * (1 - lean) / unit, rel=1e-3)
    assert held_r == pytest.approx(2e-3 * (i_cr + 24e-9) / 2 * (1 + lean) / unit, rel=1e-3)
    assert (comparator, held_s, held_r) == pytest.approx((0.1228, 0.2416, 0.5981), rel=2e-3)


def test_hold_noise_draws_each_side_apart_in_each_conversion():
    p = dataclasses.replace(model.ideal_parameters(), hold_noise=(5e-3, 0.0))
    levels = np.full(2000, 100.0)
    spread_s = np.std(model.convert(model.electrode(levels, p.cr), p,
                                    np.random.default_rng(5)))
    q = dataclasses.replace(model.ideal_parameters(), hold_noise=(5e-3, 5e-3))
    spread_both = np.std(model.convert(model.electrode(levels, q.cr), q,
                                       np.random.default_rng(5)))
    _, held_s, held_r = model.noise_lsb(model.electrode(100.0, p.cr), q)
    assert spread_s == pytest.approx(held_s, rel=0.1)
    assert spread_both == pytest.approx(np.hypot(held_s, held_r), rel=0.1)


@pytest.mark.parametrize("cs", [0.0, -1e-12, float("nan")])
def test_bad_electrode_fails(cs):
    with pytest.raises(model.ModelError):
        model.convert(cs, model.ideal_parameters())


def test_level_beyond_the_range_fails():
    with pytest.raises(model.ModelError):
        model.electrode(256.0, 1e-12)
