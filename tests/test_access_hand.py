import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("access_hand", Path(__file__).parents[1] / "study" / "access_hand.py")
access_hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(access_hand)

NETLIST = """* extracted
X0 bl0 wl0 q vss sg13_lv_nmos w=0.4u l=0.13u
Cw0 bl0 vss 2e-15
Cw1 blb0 bl0 0.5e-15
Cw2 blb0 vss 7e-15
"""


def test_wire_sums_every_capacitor_on_the_net():
    assert access_hand.wire_ff(NETLIST, "bl0") == pytest.approx(2.5)
    assert access_hand.wire_ff(NETLIST, "blb0") == pytest.approx(7.5)


def test_net_without_capacitor_fails():
    with pytest.raises(access_hand.StudyError, match="no extracted capacitor on sae"):
        access_hand.wire_ff(NETLIST, "sae")


def test_garbled_capacitor_fails():
    with pytest.raises(access_hand.StudyError, match="not understood"):
        access_hand.wire_ff(NETLIST + "Cw3 bl0 vss lots\n", "bl0")


def test_gate_capacitance_by_hand():
    # 2.24 nm of oxide is 15.41 fF/um2; 1 um wide, 0.13 um long with two 29.4 nm overlaps
    row = {"kind": "nmos", "w": 1.0, "l": 0.13}
    assert access_hand.gate_ff(row) == pytest.approx(15.41 * 0.1888, rel=1e-3)


def test_stage_delay():
    # 10 fF swung by vdd/2 = 0.6 V at 100 uA takes 60 ps
    assert access_hand.stage_ps(10, 1.0, 100) == pytest.approx(60)
