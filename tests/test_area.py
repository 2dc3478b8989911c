# ----------------------------------------------------------------------------
# test_area.py  device-area estimate of netlisted blocks
# ----------------------------------------------------------------------------
import pytest

from rangecdc.area import AreaError, main, netlist_area

NETLIST = """* two cells
.subckt first a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 a b b b sky130_fd_pr__pfet_g5v0d10v5 L=4
+ W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=5
R1 a b sky130_fd_pr__res_generic_m1 W=0.5 L=2
C2 a b 5f
.ends
.subckt second a
XM3 a a a a sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def test_known_areas():
    areas = netlist_area(NETLIST)
    assert areas["first"] == pytest.approx(6 + 1.74 + 4 + 0.58 + 50)
    assert areas["second"] == pytest.approx(1.58)


def test_gate_length_counts_once():
    longer = NETLIST.replace("L=2 W=3", "L=4 W=3")
    assert netlist_area(longer)["first"] - netlist_area(NETLIST)["first"] == pytest.approx(6)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(" W=10", ""),
    lambda text: text.replace("ad=0.87 ", ""),
    lambda text: text.replace("L=2 W=3", "L=2u W=3"),
    lambda text: text.replace("nfet_01v8_lvt", "nokit_fet"),
    lambda text: text.replace("cap_mim_m3_1", "cap_var_lvt"),
    lambda text: text[:text.rindex(".ends")],
    lambda text: text.replace(".subckt", "*.subckt"),
    lambda text: "+ W=1\n" + text,
])
def test_damaged_netlist_fails(damage):
    with pytest.raises(AreaError):
        netlist_area(damage(NETLIST))


def test_command_prints_and_fails(tmp_path, capsys):
    good = tmp_path / "good.spice"
    good.write_text(NETLIST)
    assert main([str(good)]) == 0
    assert "first_device_area_um2 = 62" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.spice")]) == 1
