# ----------------------------------------------------------------------------
# test_model.py  SAR part of the converter model
# ----------------------------------------------------------------------------
import pytest

from rangecdc import model

KNOWN = [
    (170.4, 170), (170.6, 171), (0.49, 0), (0.5, 1), (0.51, 1),
    (127.49, 127), (127.5, 128), (254.49, 254), (254.5, 255),
    (255.9, 255), (300.0, 255), (-0.2, 0), (-3.0, 0), (-255.9, 0),
    (51.2, 51), (231.6, 232),
]

KNOWN_DECISIONS = [
    (170.6, [1, 0, 1, 0, 1, 0, 1, 1]),
    (51.2, [0, 0, 1, 1, 0, 0, 1, 1]),
    (127.49, [0, 1, 1, 1, 1, 1, 1, 1]),
    (127.5, [1, 0, 0, 0, 0, 0, 0, 0]),
    (-3.0, [0] * 8),
    (255.9, [1] * 8),
]


def misses():
    return [(level, code, model.sar_code(level)) for level, code in KNOWN
            if model.sar_code(level) != code]


def test_known_codes():
    assert misses() == []


@pytest.mark.parametrize("level, decisions", KNOWN_DECISIONS)
def test_known_decisions(level, decisions):
    assert model.sar_decisions(level) == decisions


def test_every_code_centre_and_threshold():
    for code in range(256):
        assert model.sar_code(code) == code
        assert model.sar_code(code - 0.5) == code
        assert model.sar_code(code - 0.51) == max(code - 1, 0)
        assert model.sar_code(code + 0.49) == code


def test_decisions_are_the_code_bits():
    for tenth in range(-50, 2600):
        level = tenth / 10
        code = model.sar_code(level)
        assert model.sar_decisions(level) == [(code >> bit) & 1
                                             for bit in range(7, -1, -1)]


def test_codes_never_fall_along_a_ramp():
    codes = [model.sar_code(step / 100) for step in range(-100, 25700)]
    assert all(later >= earlier for earlier, later in zip(codes, codes[1:]))
    assert codes[0] == 0 and codes[-1] == 255


@pytest.mark.parametrize("name, wrong", [
    ("swapped comparison", lambda level, trial: int(level + 0.5 < trial)),
    ("strict comparison", lambda level, trial: int(level + 0.5 > trial)),
    ("swapped offset sign", lambda level, trial: int(level - 0.5 >= trial)),
    ("no offset", lambda level, trial: int(level >= trial)),
    ("full LSB offset", lambda level, trial: int(level + 1.0 >= trial)),
])
def test_wrong_comparator_misses_a_known_answer(monkeypatch, name, wrong):
    monkeypatch.setattr(model, "comparator", wrong)
    assert misses(), name


def test_level_that_is_not_a_number_fails():
    with pytest.raises(model.ModelError):
        model.sar_decisions(float("nan"))
    with pytest.raises((model.ModelError, ValueError)):
        model.sar_code("garbled")
