# ----------------------------------------------------------------------------
# test_run_cases.py  case-deck composition and failure paths
# ----------------------------------------------------------------------------
import pytest

from rangecdc import model, run_cases


def test_case_parameters_are_parsed():
    label, params = run_cases.parse_case(["1p5", "cs=1.5p", "vhv_bench={vhv}"])
    assert label == "1p5"
    assert params == {"cs": "1.5p", "vhv_bench": "{vhv}"}


@pytest.mark.parametrize("words", [["1.5p", "cs=1.5p"], ["a", "cs"],
                                   ["a", "=1"]])
def test_bad_cases_are_refused(words):
    with pytest.raises(run_cases.RunError):
        run_cases.parse_case(words)


def test_deck_gets_corner_and_cells_after_its_title_and_parameters_last():
    template = "* title\n.include $ROOT/x.spice\n.param cs=1p\nr1 a 0 1\n.end\n"
    deck = run_cases.case_deck(template, "/root", "/h.spice", "/n.spice",
                               {"cs": "5p"})
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert ".include /root/x.spice" in lines
    assert lines[-2:] == [".param cs=5p", ".end"]
    assert lines.index(".param cs=1p") < lines.index(".param cs=5p")


def test_deck_without_end_is_refused():
    with pytest.raises(run_cases.RunError):
        run_cases.case_deck("* title\nr1 a 0 1\n", "/r", "/h", "/n", {})


def test_carry_electrodes_straddle_the_rounding_threshold():
    cases = run_cases.carry_cases([64, 192], 1e-12, extra={"trst": "200u"})
    labels = [label for label, _ in cases]
    assert labels == ["c64lo", "c64hi", "c192lo", "c192hi"]
    values = [float(params["cs"]) for _, params in cases]
    # 256 (Cs - Cr)/(Cs + Cr) = 63.2, 63.8, 191.2, 191.8
    assert values[0] == pytest.approx(1e-12 * 319.2 / 192.8, rel=1e-6)
    assert values[1] == pytest.approx(1e-12 * 319.8 / 192.2, rel=1e-6)
    codes = [256 * (cs - 1e-12) / (cs + 1e-12) for cs in values]
    assert codes == pytest.approx([63.2, 63.8, 191.2, 191.8], abs=1e-4)
    assert all(params["trst"] == "200u" for _, params in cases)


def test_carry_electrodes_scale_with_the_corner_cr():
    low = run_cases.carry_cases([128], 0.88e-12)
    high = run_cases.carry_cases([128], 1.12e-12)
    ratio = [float(h["cs"]) / float(l["cs"]) for (_, l), (_, h) in zip(low, high)]
    assert ratio == pytest.approx([1.12 / 0.88] * 2, rel=1e-6)


def test_carry_cases_convert_their_first_electrodes():
    cases = run_cases.carry_cases([64, 128], 1e-12, first=("1.5p", "20p"))
    assert [(label, params["cs0"]) for label, params in cases] == [
        ("c64lo", "1.5p"), ("c64hi", "20p"), ("c128lo", "1.5p"), ("c128hi", "20p")]
    assert "cs0" not in run_cases.carry_cases([64], 1e-12)[0][1]


def test_carry_code_out_of_range_is_refused():
    with pytest.raises(run_cases.RunError):
        run_cases.carry_cases([0], 1e-12)


def test_runs_outside_signoff_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    status = run_cases.main(["benches/convert_case.sp", "--measure", "convert",
                             "--case", "5p", "cs=5p"])
    assert status == 1
    assert "error_lsb" not in capsys.readouterr().out


def test_a_failing_deck_fails_the_bench(tmp_path, monkeypatch):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nr1 a 0 1\n.control\nop\nlet x = nosuch\n.endc\n.end\n")
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    assert run_cases.main([str(deck), "--measure", "hold", "--case", "a"]) == 1


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------
def test_model_codes_and_largest_delta_in_both_orders():
    p = model.ideal_parameters()
    cases = [("1p5", 1.5e-12, 1.5e-12), ("20p", 20e-12, 20e-12)]
    # equation (5) gives 51.2 and 231.6, so the model reads 51 and 232
    for codes, delta in (({"1p5": [51, 53], "20p": [232, 232]}, 2),
                         ({"1p5": [51, 51], "20p": [229, 232]}, 3)):
        lines = run_cases.model_lines(p, cases, codes)
        assert lines[:2] == ["model_code_1p5 = 51", "model_code_20p = 232"]
        assert lines[-1] == f"code_delta = {delta}"


def test_model_code_below_the_transistor_counts_too():
    lines = run_cases.model_lines(model.ideal_parameters(), [("5p", 5e-12, 5e-12)],
                                  {"5p": [169, 171]})
    assert lines[-1] == "code_delta = 2"


@pytest.mark.parametrize("codes, delta", [([232, 128], 0), ([128, 232], 104)])
def test_model_judges_the_first_conversion_against_the_first_electrode(codes, delta):
    # 20 pF reads 232 and the electrode of equation (5) value 128.2 reads 128
    cs = 1e-12 * (256 + 128.2) / (256 - 128.2)
    lines = run_cases.model_lines(model.ideal_parameters(), [("step", 20e-12, cs)],
                                  {"step": codes})
    assert "model_code_first_step = 232" in lines
    assert "model_code_step = 128" in lines
    assert lines[-1] == f"code_delta = {delta}"


def test_case_without_codes_fails():
    with pytest.raises(run_cases.RunError):
        run_cases.model_lines(model.ideal_parameters(), [("5p", 5e-12, 5e-12)], {})
