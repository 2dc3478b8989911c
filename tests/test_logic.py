# ----------------------------------------------------------------------------
# test_logic.py  SAR logic testbench and reset test in Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess

from conftest import ROOT
from rangecdc import sar_stimulus


def test_sequence_codes_and_reset():
    result = subprocess.run(["make", "-s", "logic-check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert f"conversions = {len(sar_stimulus.levels())}" in lines
    assert "unknown_outputs = 0" in lines


# ----------------------------------------------------------------------------
# Reset test on copies with a register left out of reset
# ----------------------------------------------------------------------------
def unknown_outputs(tmp_path, old, new):
    source = open(os.path.join(ROOT, "logic", "sar_logic.sv")).read()
    assert old in source
    copy = tmp_path / "sar_logic.sv"
    copy.write_text(source.replace(old, new, 1))
    binary = str(tmp_path / "tb_sar_reset")
    subprocess.run(["iverilog", "-g2012", "-o", binary,
                    os.path.join(ROOT, "logic", "tb_sar_reset.sv"), str(copy)],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return int(match.group(1))


def test_code_left_out_of_reset(tmp_path):
    # 13 samples in reset and 57 after release before the first code is
    # registered at 1750 us, eight bits each
    count = unknown_outputs(tmp_path, "code  <= 8'd0;", "")
    assert count == (13 + 57) * 8


def test_valid_left_out_of_reset(tmp_path):
    # 13 samples in reset and one after release before the first rising edge
    count = unknown_outputs(tmp_path, "valid <= 1'b0;\n        end else", "end else")
    assert count == 14
