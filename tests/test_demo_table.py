# ----------------------------------------------------------------------------
# test_demo_table.py  code table and unmet rows of a convert run
# ----------------------------------------------------------------------------
import pytest

from rangecdc.demo_table import (TableError, main, read_cases, read_figures,
                                 read_status, rows, unmet)

CASES = "1p5 1.5E-12 1.5E-12 1E-12 1p5/case.raw\n20p 2E-11 2E-11 1E-12 20p/case.raw\n"
LOG = """code_1p5_1 = 51
code_1p5_2 = 52
code_20p_1 = 232
code_20p_2 = 231
error_lsb = 0.8
"""
RULE = "|---|---|---|---|---|---|---|---|"
TITLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
MET = ("| Conversion error against equation (5) | at most 4 | 0.671 | LSB | tt "
       "| 0.671 | 0.671 | met on the schematic |")
MISSED = ("| Trial-current error in the integrate windows | at most 0.25 | 0.965 | LSB "
          "| tt | 0.965 | 0.965 | missed on the schematic |")
UNMEASURED = ("| Conversion error against equation (5) | at most 4 |  | LSB |  |  |  "
              "| not measured |")


def table_md(*lines):
    return "\n".join([TITLE, RULE, *lines]) + "\n"


def test_known_rows():
    table = rows(read_cases(CASES), read_figures(LOG))
    label, cs, cr, codes, ideal, error = table[0]
    assert (label, cs, cr, codes) == ("1p5", pytest.approx(1.5), pytest.approx(1.0), [51, 52])
    assert ideal == pytest.approx(51.2)
    assert error == pytest.approx(0.8)
    assert table[1][4] == pytest.approx(256 * 19 / 21)


@pytest.mark.parametrize("first, second", [(232, 231), (231, 232)])
def test_worse_conversion_in_either_order(first, second):
    log = LOG.replace("code_20p_1 = 232", f"code_20p_1 = {first}")
    log = log.replace("code_20p_2 = 231", f"code_20p_2 = {second}")
    assert rows(read_cases(CASES), read_figures(log))[1][5] == pytest.approx(256 * 19 / 21 - 231)


def test_first_code_is_judged_against_the_first_electrode():
    # 20 pF first reads 232 (231.6 by equation (5)), then 1.5 pF reads 51
    cases = "step 2E-11 1.5E-12 1E-12 step/case.raw\n"
    log = "code_step_1 = 232\ncode_step_2 = 51\n"
    label, cs, cr, codes, ideal, error = rows(read_cases(cases), read_figures(log))[0]
    assert codes == [232, 51]
    assert ideal == pytest.approx(51.2)
    assert error == pytest.approx(232 - 256 * 19 / 21)


@pytest.mark.parametrize("cases, log", [
    (CASES, LOG.replace("code_20p_2 = 231\n", "")),
    (CASES, LOG.replace("code_20p_1 = 232\n", "")),
    (CASES, LOG.replace("= 51", "= 5x1")),
    (CASES, LOG.replace("= 51", "= 51.5")),
    (CASES, LOG.replace("= 232", "= 300")),
    (CASES, ""),
    (CASES[:36], LOG),
    (CASES.replace("2E-11", "2E-1q"), LOG),
    ("", LOG),
])
def test_damaged_inputs_fail(cases, log):
    with pytest.raises(TableError):
        rows(read_cases(cases), read_figures(log))


@pytest.mark.parametrize("lines", [(MET, MISSED), (MISSED, MET)])
def test_missed_row_in_either_order(lines):
    missed, unmeasured = unmet(read_status(table_md(*lines)))
    assert [entry["Worst"] for entry in missed] == ["0.965"]
    assert missed[0]["Limit"] == "at most 0.25"
    assert unmeasured == []


def test_unmeasured_row_is_kept_apart():
    missed, unmeasured = unmet(read_status(table_md(MET, UNMEASURED)))
    assert missed == []
    assert len(unmeasured) == 1


@pytest.mark.parametrize("text", [
    "",
    table_md(),
    table_md(MET)[:60],
    table_md(MET, MISSED)[:-40],
    table_md(MET.replace("met on", "fine on")),
    table_md(MET.replace(" | LSB |", " |")),
    table_md(MET).replace(RULE, ""),
    table_md(MET).replace("Status", "State"),
])
def test_damaged_status_fails(text):
    with pytest.raises(TableError):
        read_status(text)


def run_folder(tmp_path, cases=CASES, log=LOG, status=table_md(MET, MISSED), records=True):
    corner = tmp_path / "spec" / "convert" / "tt"
    corner.mkdir(parents=True)
    (corner / "cases.txt").write_text(cases)
    (corner / "command.log").write_text(log)
    (tmp_path / "spec" / "table.md").write_text(status)
    if records:
        for label in ("1p5", "20p"):
            (corner / label).mkdir()
            (corner / label / "case.raw").write_text("Title: case\n")
    return str(tmp_path)


def test_missed_row_still_passes(tmp_path, capsys):
    assert main([run_folder(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "51.20" in out
    assert " 51  52" in out
    assert "Rows missed at tt:" in out
    assert "0.965 LSB against at most 0.25" in out


def test_every_row_met(tmp_path, capsys):
    assert main([run_folder(tmp_path, status=table_md(MET))]) == 0
    assert "Every row of the bench is met at tt." in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    {"log": "run_cases: 1p5: 0 conversions, expected 2\n"},
    {"log": LOG[:20]},
    {"status": table_md(MET, UNMEASURED)},
    {"status": ""},
    {"records": False},
    {"cases": ""},
])
def test_failed_conversions_fail(tmp_path, change):
    assert main([run_folder(tmp_path, **change)]) == 1


def test_missing_run_fails(tmp_path):
    assert main([str(tmp_path / "none")]) == 1
