# ----------------------------------------------------------------------------
# test_dacweights.py  DNL and INL of the DAC bit weights
# ----------------------------------------------------------------------------
import os

import pytest

from rangecdc import dacweights
from rangecdc.codes import CodeError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
IDEAL = [2 ** bit for bit in range(8)]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def figures(lines):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in lines))


def test_ideal_weights_give_zero():
    dnl, inl, errors, lsb = dacweights.linearity(IDEAL)
    assert lsb == pytest.approx(1.0)
    assert max(map(abs, dnl)) == pytest.approx(0, abs=1e-12)
    assert max(map(abs, inl)) == pytest.approx(0, abs=1e-12)
    assert max(map(abs, errors)) == pytest.approx(0, abs=1e-12)


def test_unit_moved_from_bit7_to_bit6():
    # 127 and 65 units: the step into code 128 is 127 - 128 = -1 unit, so
    # DNL -2 there and +1 at codes 64 and 192; INL +1 over 64..127, -1 over 128..191
    weights = list(IDEAL)
    weights[7] -= 1
    weights[6] += 1
    dnl, inl, errors, lsb = dacweights.linearity(weights)
    assert lsb == pytest.approx(1.0)
    assert dnl[128 - 1] == pytest.approx(-2)
    assert dnl[64 - 1] == pytest.approx(1)
    assert dnl[192 - 1] == pytest.approx(1)
    assert inl[100] == pytest.approx(1)
    assert inl[150] == pytest.approx(-1)
    assert errors[7] == pytest.approx(-1)
    assert errors[6] == pytest.approx(1)
    figure = figures(dacweights.measure(log_with(weights)))
    assert figure["dnl_lsb"] == pytest.approx(2)
    assert figure["dnl_code"] == 128
    assert figure["inl_lsb"] == pytest.approx(1)


def test_scale_of_the_currents_drops_out():
    dnl, _, _, lsb = dacweights.linearity([93.5 * w for w in IDEAL])
    assert lsb == pytest.approx(93.5)
    assert max(map(abs, dnl)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("moved, expected, other", [
    # worst step negative at code 128 against +0.5 LSB at odd codes, and the reverse
    ((-1.5, +0.5), -(255 / 254 + 1), 1.5 * 255 / 254 - 1),
    ((+1.5, -0.5), 3 * 255 / 256 - 1, 0.5 * 255 / 256 - 1),
])
def test_worst_dnl_is_a_magnitude_in_either_sign(moved, expected, other):
    weights = list(IDEAL)
    weights[7] += moved[0]
    weights[0] += moved[1]
    dnl, _, _, _ = dacweights.linearity(weights)
    assert dnl[128 - 1] == pytest.approx(expected)
    assert dnl[1 - 1] == pytest.approx(other)
    figure = figures(dacweights.measure(log_with(weights)))
    assert figure["dnl_lsb"] == pytest.approx(abs(expected), abs=1e-4)
    assert figure["dnl_code"] == 128


def log_with(weights, bh=1.0):
    names = [f"b{bit}" for bit in range(8)]
    lines = [f"i_{name}_pa = {100 * w}" for name, w in zip(names, weights)]
    return "\n".join(lines + [f"i_bh_pa = {100 * bh}"]) + "\n"


def test_ideal_log_reads_zero():
    figure = figures(dacweights.measure(case("dacweights_ideal.log")))
    assert figure["dnl_lsb"] == 0
    assert figure["inl_lsb"] == 0
    assert figure["lsb_pa"] == pytest.approx(100)
    assert figure["weight_bh_lsb"] == pytest.approx(1)


def test_sample_log_is_order_free():
    text = case("dacweights_sample.log")
    forward = dacweights.measure(text)
    reverse = dacweights.measure("\n".join(reversed(text.splitlines())))
    assert forward == reverse
    figure = figures(forward)
    assert 0 < figure["dnl_lsb"] < 0.75
    assert figure["lsb_pa"] == pytest.approx(94, rel=0.02)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(case("dacweights_ideal.log"))
    assert dacweights.main(["--folder", str(tmp_path)]) == 0
    assert "dnl_lsb = 0.0000" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("damage", [
    lambda text: text[:text.index("i_b2_pa")],                     # truncated
    lambda text: text.replace("i_b3_pa = 800", "i_b3_pa = 8O0"),   # garbled number
    lambda text: text.replace("i_b5_pa = 3200", "i_b5_pa = nan"),
    lambda text: text.replace("i_b1_pa = 200", "i_b1_pa = -200"),  # wrong sign
    lambda text: text + "i_b7_pa = 12800\n",                       # printed twice
    lambda text: "",
])
def test_damaged_log_fails(damage, tmp_path, capsys):
    text = damage(case("dacweights_ideal.log"))
    with pytest.raises(CodeError):
        dacweights.measure(text)
    (tmp_path / "run.log").write_text(text)
    assert dacweights.main(["--folder", str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    assert dacweights.main(["--folder", str(tmp_path)]) == 1


def test_wrong_weight_count_fails():
    with pytest.raises(CodeError):
        dacweights.linearity(IDEAL[:7])
