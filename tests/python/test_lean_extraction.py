"""Shorted dummies left out of the extracted array."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("lean_extraction", Path(__file__).parents[2] / "scripts/lean_extraction.py")
lean_extraction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lean_extraction)

NETLIST = """* array
.subckt vmm_array VS BLP FGP0 CG0
X0 FGP0 CG0 sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X1 BLP FGP0 VS VS sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 w=8 l=1
X2 VS VS VS VS sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 w=8 l=1
X3 VS VS sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 BLP CG0 1e-16
.ends vmm_array
"""


def test_only_devices_on_one_net_are_dropped():
    text, dropped = lean_extraction.lean(NETLIST)
    assert dropped == ["X2", "X3"]
    assert "X0 FGP0 CG0" in text and "X1 BLP FGP0 VS VS" in text and "C0 BLP CG0" in text


def test_a_device_with_one_terminal_off_the_net_is_kept():
    text, dropped = lean_extraction.lean(NETLIST.replace("X2 VS VS VS VS", "X2 VS VS BLP VS"))
    assert dropped == ["X3"]


def test_netlist_without_a_subcircuit_fails():
    with pytest.raises(ValueError):
        lean_extraction.lean("* nothing here\nX1 A B model\n")


def test_unreadable_instance_fails():
    with pytest.raises(ValueError):
        lean_extraction.lean(".subckt a VS\nX9 sky130_fd_pr__pfet_01v8 w=1\n.ends a\n")
