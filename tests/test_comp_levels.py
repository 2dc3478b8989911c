# ----------------------------------------------------------------------------
# test_comp_levels.py  comparator levels at the sampling edges
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from rangecdc import comp_levels
from rangecdc.codes import CodeError
from rangecdc.rawfile import RawFileError
from rawwriter import write_raw

VDD = 1.8
PERIOD = 100e-6


def square(time, start, high_from, high_to):
    """Periodic pulse: high from high_from to high_to within each period."""
    phase = np.mod(time - start, PERIOD)
    return np.where((time >= start) & (phase >= high_from) & (phase < high_to),
                    VDD, 0.0)


def converter(comp_at_edges, conversions=2):
    """Clock, valid and comp of conversions starting at 1 ms.

    comp holds comp_at_edges[k] through the bit cycle that ends at
    sampling edge k, and 0 V everywhere else.
    """
    time = np.arange(0.0, 1e-3 + conversions * 10 * PERIOD + PERIOD, 0.1e-6)
    clock = square(time, 0.0, 0.0, PERIOD / 2)
    valid = np.zeros_like(time)
    comp = np.zeros_like(time)
    edge = 0
    for conversion in range(conversions):
        start = 1e-3 + conversion * 10 * PERIOD
        valid_edge = start + 9 * PERIOD + 50e-9
        valid[(time >= valid_edge) & (time < valid_edge + PERIOD)] = VDD
        for bit in range(8):
            cycle_end = start + (bit + 2) * PERIOD
            window = (time >= cycle_end - PERIOD + 1e-6) & (time < cycle_end + 1e-6)
            comp[window] = comp_at_edges[edge]
            edge += 1
    return {"time": time, comp_levels.COMP: comp,
            comp_levels.CLOCK: clock, comp_levels.VALID: valid}


def test_edges_are_the_eight_decisions_of_each_conversion():
    waves = converter([0.0] * 16)
    edges = comp_levels.sampling_edges(waves["time"], waves[comp_levels.CLOCK],
                                       waves[comp_levels.VALID], VDD, 2)
    expected = [1e-3 + c * 1e-3 + (bit + 2) * PERIOD
                for c in range(2) for bit in range(8)]
    assert edges == pytest.approx(expected, abs=0.2e-6)


def test_levels_follow_the_output():
    levels = [VDD * (k % 2) for k in range(16)]
    waves = converter(levels)
    assert comp_levels.edge_levels(waves, VDD, 2) == pytest.approx(levels)


def test_count_of_mid_rail_edges():
    levels = [0.0] * 16
    levels[6] = 0.51
    levels[14] = 0.44
    levels[3] = 0.17
    levels[9] = 1.63
    waves = converter(levels)
    count = comp_levels.undecided(comp_levels.edge_levels(waves, VDD, 2), VDD)
    # 0.17 V and 1.63 V lie within 10 % of a rail; 0.51 V and 0.44 V do not
    assert count == 2


def test_bounds_are_ten_percent_of_vdd():
    assert comp_levels.undecided([0.179, 1.621], VDD) == 0
    assert comp_levels.undecided([0.181, 1.619], VDD) == 2


@pytest.mark.parametrize("vector", [comp_levels.COMP, comp_levels.CLOCK,
                                    comp_levels.VALID])
def test_missing_vector_fails(vector):
    waves = converter([0.0] * 16)
    del waves[vector]
    with pytest.raises(CodeError):
        comp_levels.edge_levels(waves, VDD, 2)


def test_missing_conversion_fails():
    waves = converter([0.0] * 16)
    waves[comp_levels.VALID][waves["time"] > 1.5e-3] = 0.0
    with pytest.raises(CodeError):
        comp_levels.edge_levels(waves, VDD, 2)


def test_record_cut_before_the_decisions_fails():
    waves = converter([0.0] * 16)
    keep = waves["time"] > 1.75e-3
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(CodeError):
        comp_levels.edge_levels(short, VDD, 1)


def test_no_levels_fail():
    with pytest.raises(CodeError):
        comp_levels.undecided([], VDD)
    with pytest.raises(CodeError):
        comp_levels.undecided([0.0, float("nan")], VDD)


def test_record_from_raw_file(tmp_path):
    levels = [0.0] * 16
    levels[5] = 0.9
    waves = converter(levels)
    keep = np.zeros(waves["time"].size, dtype=bool)
    keep[::5] = True
    waves = {name: values[keep] for name, values in waves.items()}
    path = tmp_path / "case.raw"
    write_raw(path, waves)
    assert comp_levels.record_undecided(str(path), VDD, 2) == 1


def test_record_without_comparator_is_not_judged(tmp_path):
    waves = converter([0.0] * 16)
    del waves[comp_levels.COMP]
    waves = {name: values[::50] for name, values in waves.items()}
    path = tmp_path / "case.raw"
    write_raw(path, waves)
    assert comp_levels.record_undecided(str(path), VDD, 2) is None


def test_truncated_raw_file_fails(tmp_path):
    waves = converter([0.0] * 16)
    waves = {name: values[::50] for name, values in waves.items()}
    path = tmp_path / "case.raw"
    write_raw(path, waves, points=len(waves["time"]) + 10)
    with pytest.raises(RawFileError):
        comp_levels.record_undecided(str(path), VDD, 2)
