# ----------------------------------------------------------------------------
# test_sar_stimulus.py  stimulus writer and its reader in the testbench
# ----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from conftest import ROOT
from rangecdc import model, sar_stimulus

LOGIC = os.path.join(ROOT, "logic")
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def compile_bench(folder, logic=os.path.join(LOGIC, "sar_logic.sv")):
    binary = os.path.join(folder, "tb_sar_logic")
    subprocess.run(["iverilog", "-g2012", "-o", binary,
                    os.path.join(LOGIC, "tb_sar_logic.sv"), logic],
                   check=True, timeout=120)
    return binary


def run_bench(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", binary, *plusargs],
                            capture_output=True, text=True, timeout=600)
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(str(tmp_path_factory.mktemp("bench")))


@pytest.fixture
def stimulus(tmp_path):
    path = tmp_path / "sar_stimulus.txt"
    sar_stimulus.write(str(path))
    return path


def failed(result, figures):
    return result.returncode != 0 or figures.get("failures", 0) > 0


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
def test_file_holds_every_level_with_its_model_decisions(stimulus):
    lines = stimulus.read_text().splitlines()
    values = sar_stimulus.levels()
    assert lines[0] == f"conversions {len(values)}"
    assert lines[-1] == "end"
    assert len(lines) == len(values) + 2
    codes = set()
    for line, level in zip(lines[1:-1], values):
        text_level, bits, code = line.split()
        assert float(text_level) == pytest.approx(level, abs=5e-5)
        assert [int(bit) for bit in bits] == model.sar_decisions(level)
        assert int(code) == model.sar_code(level)
        codes.add(int(code))
    assert codes == set(range(256))


def test_levels_either_side_of_a_threshold():
    values = sar_stimulus.levels()
    for code in (64, 128, 192):
        assert model.sar_code(code - 0.51) == code - 1
        assert code - 0.51 in values and code - 0.49 in values


def test_electrodes_give_the_specified_codes():
    # 1.5, 5 and 20 pF against 1 pF, rounded by the SAR
    values = sar_stimulus.levels()[-3:]
    assert [model.sar_code(level) for level in values] == [51, 171, 232]


def test_levels_that_miss_a_code_are_refused():
    with pytest.raises(sar_stimulus.StimulusError):
        sar_stimulus.lines([float(code) for code in range(255)])


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
def test_bench_passes_on_the_written_stimulus(bench, stimulus):
    result, figures = run_bench(bench, f"+stimulus={stimulus}")
    assert result.returncode == 0, result.stdout
    assert figures["failures"] == 0
    assert figures["conversions"] == len(sar_stimulus.levels())


def damage_last_lines(text):
    return "\n".join(text.splitlines()[:-5]) + "\n"


def damage_mid_line(text):
    return text[:text.rindex(" ", 0, len(text) // 2)]


def damage_end_line(text):
    return text.replace("\nend\n", "\n")


def rewrite_line(text, index, rewrite):
    lines = text.splitlines()
    lines[index] = rewrite(*lines[index].split())
    return "\n".join(lines) + "\n"


def damage_digit(text):
    return rewrite_line(text, 100, lambda level, bits, code:
                        f"{level} {bits} {int(code) ^ 4}")


def damage_bit(text):
    return rewrite_line(text, 200, lambda level, bits, code:
                        f"{level} {bits[:3]}x{bits[4:]} {code}")


def damage_code(text):
    return rewrite_line(text, 20, lambda level, bits, code:
                        f"{level} {bits} x")


def damage_level_digit(text):
    return rewrite_line(text, 30, lambda level, bits, code:
                        f"x{level} {bits} {code}")


def damage_decision_and_code(text):
    # consistent with each other, but not with the level
    return rewrite_line(text, 150, lambda level, bits, code:
                        f"{level} {int(code) ^ 1:08b} {int(code) ^ 1}")


def damage_level(text):
    lines = text.splitlines()
    lines[50] = "4q.0000" + lines[50][lines[50].index(" "):]
    return "\n".join(lines) + "\n"


def damage_header(text):
    return text.replace("conversions ", "conversions x", 1)


def damage_trailer(text):
    return text + "51.2000 00110011 51\n"


@pytest.mark.parametrize("damage", [
    damage_last_lines, damage_mid_line, damage_end_line, damage_digit,
    damage_bit, damage_code, damage_level_digit, damage_decision_and_code, damage_level, damage_header,
    damage_trailer, lambda text: "",
])
def test_damaged_stimulus_fails(bench, stimulus, damage):
    stimulus.write_text(damage(stimulus.read_text()))
    result, figures = run_bench(bench, f"+stimulus={stimulus}")
    assert failed(result, figures), result.stdout
    assert figures.get("conversions", 0) == 0


def test_missing_stimulus_fails(bench, tmp_path):
    result, figures = run_bench(bench, f"+stimulus={tmp_path / 'none.txt'}")
    assert failed(result, figures)
    result, figures = run_bench(bench)
    assert failed(result, figures)


def test_bench_catches_a_swapped_comparator_sense(tmp_path, stimulus):
    source = open(os.path.join(LOGIC, "sar_logic.sv")).read()
    wrong = source.replace("decide(trial_q, comp,", "decide(trial_q, !comp,")
    assert wrong != source
    copy = tmp_path / "sar_logic.sv"
    copy.write_text(wrong)
    binary = compile_bench(str(tmp_path), str(copy))
    result, figures = run_bench(binary, f"+stimulus={stimulus}")
    assert figures["failures"] > 0
