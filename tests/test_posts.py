# ----------------------------------------------------------------------------
# test_posts.py  converter and hold post-processing on known records
# ----------------------------------------------------------------------------
import os
import shutil

import numpy as np

import pytest

from rangecdc import convert_post, hold_post
from rangecdc.codes import CodeError
from rangecdc.rawfile import RawFileError, read_raw
from rawwriter import write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def folder_with(cases, tmp_path, cases_text, *raws):
    for raw in raws:
        shutil.copy(os.path.join(cases, raw), tmp_path / raw)
    (tmp_path / "convert.cases").write_text(cases_text)
    return str(tmp_path)


def test_convert_reports_codes_and_worst_error(cases, tmp_path, capsys):
    # the ramp opens with codes 0 and 1: Cs = Cr gives 0, so errors 0 and 1
    folder = folder_with(cases, tmp_path, "eq 1e-12 1e-12 1e-12 codes_ramp.raw\n",
                         "codes_ramp.raw")
    assert convert_post.main(["--folder", folder]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "code_eq_1 = 0" in out
    assert "code_eq_2 = 1" in out
    assert "error_lsb = 1.000" in out


def test_convert_judges_only_the_conversions_asked_for(cases, tmp_path, capsys):
    # with one conversion, the second code of the ramp (1, error 1) is left out
    folder = folder_with(cases, tmp_path, "eq 1e-12 1e-12 1e-12 codes_ramp.raw\n",
                         "codes_ramp.raw")
    assert convert_post.main(["--folder", folder, "--conversions", "1"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "code_eq_1 = 0" in out
    assert not any(line.startswith("code_eq_2") for line in out)
    assert "error_lsb = 0.000" in out


def test_convert_worst_is_order_free(cases, tmp_path):
    text = ("small 1.5e-12 1.5e-12 1e-12 codes_ramp.raw\n"
            "large 20e-12 20e-12 1e-12 codes_ramp.raw\n")
    lines, _ = convert_post.measure(folder_with(cases, tmp_path, text, "codes_ramp.raw"),
                                    "convert.cases", 1.8)
    forward = [line for line in lines if line.startswith("error_lsb =")]
    text_reversed = "\n".join(reversed(text.strip().splitlines())) + "\n"
    (tmp_path / "convert.cases").write_text(text_reversed)
    lines, _ = convert_post.measure(str(tmp_path), "convert.cases", 1.8)
    backward = [line for line in lines if line.startswith("error_lsb =")]
    # code 0 against 256 * 19 / 21 = 231.619 at 20 pF
    assert forward == backward == ["error_lsb = 231.619"]


def test_convert_supply_shift(cases, tmp_path, capsys):
    text = ("low 5e-12 5e-12 1e-12 codes_ramp.raw\n"
            "high 5e-12 5e-12 1e-12 codes_ramp.raw\n")
    folder = folder_with(cases, tmp_path, text, "codes_ramp.raw")
    assert convert_post.main(["--folder", folder, "--shift", "low", "high"]) == 0
    assert "code_shift_lsb = 0" in capsys.readouterr().out.splitlines()


def test_convert_fails_on_damaged_record(cases, tmp_path, capsys):
    folder = folder_with(cases, tmp_path, "eq 1e-12 1e-12 1e-12 codes_ramp_truncated.raw\n",
                         "codes_ramp_truncated.raw")
    assert convert_post.main(["--folder", folder]) == 1
    assert "error_lsb" not in capsys.readouterr().out


def test_convert_fails_on_bad_case_line(cases, tmp_path):
    folder = folder_with(cases, tmp_path, "eq 1e-12 1e-12 codes_ramp.raw\n", "codes_ramp.raw")
    assert convert_post.main(["--folder", folder]) == 1


@pytest.mark.parametrize("first, errors", [
    # codes 0 and 1: from 20 pF the first code is judged against 231.619
    ("20e-12", ("231.619", "1.000")),
    # from Cs = Cr the first code is exact and the second still 1 off
    ("1e-12", ("0.000", "1.000")),
])
def test_convert_judges_the_first_conversion_against_its_own_electrode(
        cases, tmp_path, capsys, first, errors):
    folder = folder_with(cases, tmp_path, f"step {first} 1e-12 1e-12 codes_ramp.raw\n",
                         "codes_ramp.raw")
    assert convert_post.main(["--folder", folder]) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"error_lsb_step_1 = {errors[0]}" in out
    assert f"error_lsb_step_2 = {errors[1]}" in out
    assert ("ideal_first_step = 231.619" in out) == (first == "20e-12")


def test_settle_known_answer(cases):
    windows, peak = convert_post.settle_errors(
        read_raw(os.path.join(cases, "settle_known.raw")), 1.8)
    assert len(windows) == 2 and all(len(conversion) == 8 for conversion in windows)
    assert windows[0][1] == pytest.approx(0.32, abs=0.005)
    assert windows[1][0] == pytest.approx(-0.64, abs=0.005)
    others = windows[0][:1] + windows[0][2:] + windows[1][1:]
    assert max(abs(error) for error in others) < 0.005
    assert peak == pytest.approx(0.64, abs=0.005)


@pytest.mark.parametrize("delay", [0.3e-6, 1e-6])
def test_settle_window_closing_after_the_code_edge(cases, delay):
    # The comparator reset rises a little after valid, as in a run whose
    # time steps fall differently on the two edges: the last window of each
    # conversion still belongs to it, and the errors do not change.
    waves = read_raw(os.path.join(cases, "settle_known.raw"))
    time = np.asarray(waves["time"], dtype=float)
    rst = np.asarray(waves[convert_post.INTEGRATE], dtype=float)
    waves[convert_post.INTEGRATE] = np.interp(time - delay, time, rst)
    windows, _ = convert_post.settle_errors(waves, 1.8)
    assert len(windows) == 2 and all(len(conversion) == 8 for conversion in windows)
    # the 50 us error step is averaged over a window longer by the delay
    share = 50e-6 / (50e-6 + delay)
    assert windows[0][1] == pytest.approx(0.32 * share, abs=0.01)
    assert windows[1][0] == pytest.approx(-0.64 * share, abs=0.01)


@pytest.mark.parametrize("first, second", [("settle_known.raw", "settle_reversed.raw"),
                                           ("settle_reversed.raw", "settle_known.raw")])
def test_settle_worst_is_order_free(cases, tmp_path, first, second):
    text = f"a 5e-12 5e-12 1e-12 {first}\nb 5e-12 5e-12 1e-12 {second}\n"
    folder = folder_with(cases, tmp_path, text, first, second)
    lines, _ = convert_post.measure(folder, "convert.cases", 1.8, settle=True)
    assert "dac_settle_lsb = 0.640" in lines
    assert "dac_settle_lsb_a = 0.640" in lines and "dac_settle_lsb_b = 0.640" in lines


@pytest.mark.parametrize("raw", ["settle_short.raw", "settle_truncated.raw",
                                 "codes_ramp.raw"])
def test_settle_fails_without_its_record(cases, tmp_path, capsys, raw):
    folder = folder_with(cases, tmp_path, f"a 5e-12 5e-12 1e-12 {raw}\n", raw)
    assert convert_post.main(["--folder", folder, "--settle"]) == 1
    assert "dac_settle_lsb" not in capsys.readouterr().out


def test_hold_drift_known_answer(cases):
    change, held, lsb = hold_post.drift(read_raw(os.path.join(cases,
                                                              "hold_drift.raw")))
    assert lsb == pytest.approx(156.25e-12)
    assert held == pytest.approx(15e-9 / 156.25e-12)
    assert change == pytest.approx(-2.0, abs=1e-3)


def test_hold_post_prints_worst(cases, tmp_path, capsys):
    shutil.copy(os.path.join(cases, "hold_drift.raw"), tmp_path / "hold_drift.raw")
    (tmp_path / "hold.cases").write_text("a hold_drift.raw\nb hold_drift.raw\n")
    assert hold_post.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "drift_lsb = 2.000" in out


def test_hold_post_fails_without_vectors(cases, tmp_path):
    shutil.copy(os.path.join(cases, "codes_ramp.raw"), tmp_path / "codes_ramp.raw")
    (tmp_path / "hold.cases").write_text("a codes_ramp.raw\n")
    assert hold_post.main(["--folder", str(tmp_path)]) == 1


def test_hold_post_fails_on_truncated(cases, tmp_path):
    shutil.copy(os.path.join(cases, "codes_ramp_truncated.raw"),
                tmp_path / "t.raw")
    (tmp_path / "hold.cases").write_text("a t.raw\n")
    assert hold_post.main(["--folder", str(tmp_path)]) == 1


def test_hold_lowest_node_known_answer(cases):
    low, node = hold_post.lowest_node(read_raw(os.path.join(cases,
                                                            "hold_drift.raw")))
    assert low == pytest.approx(-0.15, abs=1e-6)
    assert node == "v(top)"


def test_hold_lowest_node_skips_power_up(cases):
    waves = read_raw(os.path.join(cases, "hold_drift.raw"))
    early = np.nonzero(waves["time"] < 500e-6)[0][-1]
    waves["v(sense)"][early] = -0.5
    low, node = hold_post.lowest_node(waves)
    assert low == pytest.approx(-0.15, abs=1e-6)
    assert node == "v(top)"
    low, node = hold_post.lowest_node(waves, start=0)
    assert low == pytest.approx(-0.5)
    assert node == "v(sense)"


def test_hold_lowest_node_fails_on_short_record(cases):
    waves = read_raw(os.path.join(cases, "hold_drift.raw"))
    with pytest.raises(CodeError):
        hold_post.lowest_node(waves, start=3e-3)


def deeper_copy(cases, path, dip):
    """hold_drift.raw with the sense dip moved to dip volts."""
    waves = read_raw(os.path.join(cases, "hold_drift.raw"))
    sense = waves["v(sense)"]
    sense[sense == sense.min()] = dip
    write_raw(path, waves)


@pytest.mark.parametrize("order", [("shallow", "deep"), ("deep", "shallow")])
def test_hold_post_prints_lowest_in_either_order(cases, tmp_path, capsys, order):
    shutil.copy(os.path.join(cases, "hold_drift.raw"), tmp_path / "shallow.raw")
    deeper_copy(cases, tmp_path / "deep.raw", -0.31)
    (tmp_path / "hold.cases").write_text(
        "".join(f"{label} {label}.raw\n" for label in order))
    assert hold_post.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "min_node_v = -0.3100" in out
    assert "drift_lsb = 2.000" in out


def test_hold_post_fails_without_node_voltages(cases, tmp_path):
    waves = read_raw(os.path.join(cases, "hold_drift.raw"))
    del waves["v(top)"], waves["v(sense)"]
    write_raw(tmp_path / "currents.raw", waves)
    (tmp_path / "hold.cases").write_text("a currents.raw\n")
    assert hold_post.main(["--folder", str(tmp_path)]) == 1


def subckt_nodes(netlist, name):
    """Ports and internal nodes of one subcircuit in a netlist."""
    ports, nodes, inside = [], set(), False
    lines = []
    for line in open(netlist):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() == "x":
            nodes.update(word for word in words[1:]
                         if "=" not in word and not word.startswith("sky130"))
        elif inside and words[0][0].lower() in "cr":
            nodes.update(words[1:3])
    return ports, nodes - set(ports)


def test_hold_deck_saves_every_sc_interface_node():
    netlist = os.path.join(ROOT, "build", "netlist", "sc_interface.spice")
    assert os.path.isfile(netlist), "run make build first"
    ports, internal = subckt_nodes(netlist, "sc_interface")
    assert ports and internal
    deck = open(os.path.join(ROOT, "benches", "hold_case.sp")).read()
    joined = deck.replace("\n+", " ")
    instance = next(line.split() for line in joined.splitlines()
                    if line.startswith("xsc "))
    mapped = instance[1:1 + len(ports)]
    assert instance[1 + len(ports)] == "sc_interface"
    saved = set()
    for line in joined.splitlines():
        if line.startswith("save "):
            saved.update(word[2:-1] for word in line.split()[1:]
                         if word.startswith("v("))
    missing = [node for node in mapped if node != "0" and node not in saved]
    missing += [node for node in internal if f"xsc.{node}" not in saved]
    assert not missing
