# ----------------------------------------------------------------------------
# test_demo_table.py  code table of a convert run
# ----------------------------------------------------------------------------
import pytest

from rangecdc.demo_table import TableError, main, read_cases, read_figures, rows

CASES = "1p5 1.5E-12 1.5E-12 1E-12 1p5/case.raw\n20p 2E-11 2E-11 1E-12 20p/case.raw\n"
LOG = """code_1p5_1 = 51
code_1p5_2 = 52
code_20p_1 = 232
code_20p_2 = 231
error_lsb = 0.8
"""


def test_known_rows():
    table = rows(read_cases(CASES), read_figures(LOG))
    cs, cr, first, second, ideal, error = table[0]
    assert (cs, cr, first, second) == (pytest.approx(1.5), pytest.approx(1.0), 51, 52)
    assert ideal == pytest.approx(51.2)
    assert error == pytest.approx(0.8)
    assert table[1][4] == pytest.approx(256 * 19 / 21)


@pytest.mark.parametrize("first, second", [(232, 231), (231, 232)])
def test_worse_conversion_in_either_order(first, second):
    log = LOG.replace("code_20p_1 = 232", f"code_20p_1 = {first}")
    log = log.replace("code_20p_2 = 231", f"code_20p_2 = {second}")
    assert rows(read_cases(CASES), read_figures(log))[1][5] == pytest.approx(256 * 19 / 21 - 231)


@pytest.mark.parametrize("cases, log", [
    (CASES, LOG.replace("code_20p_2 = 231\n", "")),
    (CASES, LOG.replace("= 51", "= 5x1")),
    (CASES[:36], LOG),
    (CASES.replace("2E-11", "2E-1q"), LOG),
    ("", LOG),
])
def test_damaged_inputs_fail(cases, log):
    with pytest.raises(TableError):
        rows(read_cases(cases), read_figures(log))


def test_command(tmp_path, capsys):
    (tmp_path / "cases.txt").write_text(CASES)
    (tmp_path / "command.log").write_text(LOG)
    assert main([str(tmp_path)]) == 0
    assert "51.20" in capsys.readouterr().out
    (tmp_path / "command.log").write_text("")
    assert main([str(tmp_path)]) == 1
