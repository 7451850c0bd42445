import pytest

from tools import area

NETLIST = """
.subckt unit A B VDD VSS length=0.5u
xn A B VSS VSS sg13_lv_nmos w=2u l={length}
xw A VSS cparasitic c=1f
.ends unit

.subckt block A B VDD VSS
xa A B VDD VSS unit
xb A B VDD VSS unit length=2u
xc A VSS cap_cmim w=10u l=10u
xr A B VSS rhigh w=0.5u l=8u
xp A B VDD VDD sg13_lv_pmos w=4u l=1u ng=2
.ends block
"""


def test_area_of_a_known_block():
    circuits = area.read(NETLIST)
    # 2*0.5 + 2*2 + 100 + 4 + 4 um2
    assert area.area(circuits, "block") * 1e12 == pytest.approx(113.0)
    assert area.area(circuits, "unit") * 1e12 == pytest.approx(1.0)


def test_unknown_device_or_value_fails():
    with pytest.raises(area.NetlistError):
        area.area(area.read(NETLIST.replace("rhigh", "rppd")), "block")
    with pytest.raises(area.NetlistError):
        area.area(area.read(NETLIST.replace("w=10u", "w=ten")), "block")
    with pytest.raises(area.NetlistError):
        area.area(area.read(NETLIST), "missing")
