#------------------------------------------------------------------------------
# test_area.py   device-footprint area estimate
#------------------------------------------------------------------------------

import pytest

from measure import area

NETLIST = """* two cells
.subckt leaf A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 mult=1 m=1
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt top A B VSS
x1 A B VSS leaf
x2 A B VSS leaf
XR1 A B VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends
"""

# one finger of W = 1, L = 0.15: (0.15 + 2 * 0.29 + 1.5) * (1 + 1.5)
NFET_UM2 = (0.15 + 0.58 + 1.5) * 2.5
MIM_UM2 = 10.5 * 10.5
RES_UM2 = (0.35 + 1.4) * (10 + 2.0)


def test_transistor_footprint():
    line = "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1"
    assert area.device_area(line) == (pytest.approx(NFET_UM2), False)


def test_fingers_and_copies():
    two = "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=2"
    assert area.device_area(two)[0] == pytest.approx(2 * NFET_UM2)
    fingered = "XM1 A B VSS VSS sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 m=1"
    run = 2 * (0.5 + 0.29) + 0.29
    assert area.device_area(fingered)[0] == pytest.approx((run + 1.5) * (2 + 1.5))


def test_arrayed_parts():
    assert area.device_area("XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1") == (
        pytest.approx(MIM_UM2), True)
    assert area.device_area("XR1 A B VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1") == (
        pytest.approx(RES_UM2), True)
    assert area.device_area("XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1")[1]


def test_nested_subcircuits():
    cells = area.subcircuits(NETLIST)
    devices, arrays = area.footprints(cells, "top")
    assert devices == pytest.approx(2 * NFET_UM2)
    assert arrays == pytest.approx(2 * MIM_UM2 + RES_UM2)


def test_factor_and_estimate():
    factor = area.layout_factor(100.0, 20.0, 40.0)
    assert factor == pytest.approx(3.0)
    assert area.estimate(10.0, 5.0, factor) == pytest.approx(35.0)


@pytest.mark.parametrize("line", [
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 nf=1 m=1",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=wide nf=1 m=1",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=-1 nf=1 m=1",
    "XD1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1 m=1",
])
def test_unreadable_device_fails(line):
    with pytest.raises(area.AreaError):
        area.device_area(line)


def test_missing_cell_and_bad_calibration_fail():
    with pytest.raises(area.AreaError):
        area.footprints(area.subcircuits(NETLIST), "other")
    with pytest.raises(area.AreaError):
        area.layout_factor(50.0, 20.0, 40.0)
    with pytest.raises(area.AreaError):
        area.layout_factor(100.0, 0.0, 40.0)
