#------------------------------------------------------------------------------
# test_fingers.py   joining of parallel fingers in an extracted netlist
#------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("fingers", os.path.join(ROOT, "layout", "fingers.py"))
fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fingers)

HEAD = [".subckt cell A B VDD VSS"]
TAIL = [".ends cell"]
FET = "sky130_fd_pr__nfet_01v8"


def device(name, drain, gate, source, ad, as_, pd, ps, w=9, l=0.3):
    return (f"{name} {drain} {gate} {source} VSS {FET} ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l}")


def values(line):
    return {key: float(value) for key, value in
            (item.split("=") for item in line.split()[6:])}


def devices(lines):
    return [line for line in lines if line.startswith("X")]


# Known answers

def test_two_fingers_turned_alike():
    # the second finger is listed source first; its areas are turned before averaging
    lines = HEAD + [device("X0", "A", "B", "VSS", 1.0, 2.0, 10, 20),
                    device("X1", "VSS", "B", "A", 4.0, 3.0, 40, 30)] + TAIL
    out = devices(fingers.join(lines))
    assert len(out) == 1
    got = values(out[0])
    assert out[0].split()[1:4] == ["A", "B", "VSS"]
    assert got["m"] == 2
    assert got["w"] == 9 and got["l"] == 0.3
    assert got["ad"] == pytest.approx((1.0 + 3.0) / 2)
    assert got["as"] == pytest.approx((2.0 + 4.0) / 2)
    assert got["pd"] == pytest.approx((10 + 30) / 2)
    assert got["ps"] == pytest.approx((20 + 40) / 2)


@pytest.mark.parametrize("order", [0, 1])
def test_net_areas_kept_in_both_orders(order):
    first = device("X0", "A", "B", "VSS", 1.0, 5.0, 10, 50)
    second = device("X1", "VSS", "B", "A", 7.0, 2.0, 70, 20)
    pair = [first, second] if order == 0 else [second, first]
    out = devices(fingers.join(HEAD + pair + TAIL))
    got = values(out[0])
    drain = out[0].split()[1]
    on_a = got["m"] * (got["ad"] if drain == "A" else got["as"])
    on_vss = got["m"] * (got["as"] if drain == "A" else got["ad"])
    assert on_a == pytest.approx(1.0 + 2.0)
    assert on_vss == pytest.approx(5.0 + 7.0)


def test_unlike_fingers_stay_apart():
    lines = HEAD + [device("X0", "A", "B", "VSS", 1, 1, 1, 1),
                    device("X1", "A", "B", "VSS", 1, 1, 1, 1, w=4.5),
                    device("X2", "A", "VDD", "VSS", 1, 1, 1, 1),
                    device("X3", "A", "B", "VSS", 1, 1, 1, 1, l=0.15)] + TAIL
    out = devices(fingers.join(lines))
    assert len(out) == 4
    assert all(values(line)["m"] == 1 for line in out)


def test_other_lines_pass_unchanged():
    lines = HEAD + ["C0 A VSS 1.5e-15", "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=11.5",
                    device("X0", "A", "B", "VSS", 1, 1, 1, 1)] + TAIL
    out = fingers.join(lines)
    assert "C0 A VSS 1.5e-15" in out
    assert "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=11.5" in out
    assert out[0] == HEAD[0] and out[-1] == TAIL[0]


# Garbled input

@pytest.mark.parametrize("lines", [
    HEAD + [f"X0 A B VSS VSS {FET} ad=1 pd=1 as=1 ps=1 l=0.3"] + TAIL,
    HEAD + [f"X0 A B VSS VSS {FET} ad=x pd=1 as=1 ps=1 w=1 l=0.3"] + TAIL,
    HEAD + [f"X0 A B VSS VSS {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.3 m=2"] + TAIL,
    HEAD + [f"X0 A B VSS VSS {FET} ad=1 pd=1 as=1 ps=1 w=1 l=0.3 junk"] + TAIL,
    HEAD + [device("X0", "A", "B", "VSS", 1, 1, 1, 1)],
    [device("X0", "A", "B", "VSS", 1, 1, 1, 1)] + TAIL,
    HEAD + [device("X0", "A", "B", "VSS", 1, 1, 1, 1), "+ w=2"] + TAIL,
])
def test_garbled_netlist_fails(lines):
    with pytest.raises(fingers.NetlistError):
        fingers.join(lines)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
