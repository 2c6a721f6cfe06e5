import importlib.util
import re
from pathlib import Path

import numpy
import pytest

SPEC = importlib.util.spec_from_file_location("supply_hand", Path(__file__).parents[1] / "study" / "supply_hand.py")
supply_hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply_hand)

STEP = "0 {vdd} 2m {vdd} 2.1m 3.0 3m 3.0 3.1m 3.6 4m 3.6 4.1m 3.0"
HELD = "0 {vdd} 2m {vdd} 2.1m 3.0 3m 3.0 3.1m 3.0 4m 3.0 4.1m 3.0"

DECK = f"""* run at ss, 3 V, 125 C
.include cells.spice
.temp 125
vdd vdd 0 pwl({STEP})
xdut vdd 0 vx vd vtun vtarg vcg iref prog start fgtrim
.control
let low = 0
alterparam fg_start = $&middle
reset
op
alterparam fg_start = $&middle
reset
tran 1u 5m 0 10u
meas tran vcg_before find v(vcg) at=3m
meas tran vcg_high find v(vcg) at=4m
meas tran vcg_after find v(vcg) at=5m
echo "supply_mv = $&supply_mv"
.endc
.end
"""

# flat, as Magic extracts it
CELLS = """* fgtrim, extracted
.subckt fgtrim vdd vss vx vd vtun vtarg vcg iref prog start
X0 vd fg vs vx sg13_hv_pmos w=0.5u l=2u
X1 vtun fg vtun vtun sg13_hv_pmos w=0.5u l=0.6u
X2 vcg vs vx vx sg13_hv_pmos w=2u l=1u
X3 vs vb1 vx vx sg13_hv_pmos w=1u l=2u
X4 fg vcg cap_cmim l=10u w=10u
X5 vcg iref vss vss sg13_hv_nmos w=1u l=4u
X6 vs oo vdd vdd sg13_hv_pmos w=6u l=1u
X7 vcg start vcgo vdd sg13_hv_pmos w=1u l=0.6u
X8 oo oo vdd vdd sg13_hv_pmos w=2u l=1u
Cw0 fg vcg 1e-15
Cw1 vs fg 0.5f
Cw2 fg vss 2f
Cw3 fg vss 1f
Cw4 vb1 vs 1f
.ends fgtrim
"""


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " ")) + "\n"


# spice_number

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("2p", 2e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("5M", 5e-3),
    ("6k", 6e3), ("7", 7.0), ("1e-15", 1e-15), ("-2.5E-3", -2.5e-3), (".5u", 0.5e-6), (" 3m ", 3e-3),
])
def test_spice_number_scales(text, value):
    assert supply_hand.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "abc", "1x", "5fF", "1meg", "1.2.3", "1 f", "f"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(supply_hand.Failure):
        supply_hand.spice_number(text)


# parse_cells

def test_parse_cells_roles_wiring_and_paths():
    cells = supply_hand.parse_cells(CELLS)
    assert cells["roles"] == {"mfg": "x0", "mtun": "x1", "m1": "x2", "mi1": "x3", "mi2": "x5", "ccg": "x4"}
    assert cells["wiring"] == pytest.approx({"vcg": 1e-15, "vs": 0.5e-15, "vss": 3e-15}, rel=1e-12, abs=0)
    assert cells["paths"] == {"vs": ["x6"], "vcg": ["x7"], "rest": ["x8"]}
    assert cells["mos"]["x6"] == (["vs", "oo", "vdd", "vdd"], "sg13_hv_pmos")


@pytest.mark.parametrize("name", ["X0", "X1", "X2", "X3", "X5"])
def test_parse_cells_missing_role_fails(name):
    with pytest.raises(supply_hand.Failure, match="expected one device"):
        supply_hand.parse_cells(without(CELLS, name))


@pytest.mark.parametrize("line", [
    "X9 vd fg vs vx sg13_hv_pmos w=0.5u l=2u",
    "X9 vcg vs vx vx sg13_hv_pmos w=2u l=1u",
    "X9 vcg iref vss vss sg13_hv_nmos w=1u l=4u",
])
def test_parse_cells_two_devices_in_a_role_fail(line):
    with pytest.raises(supply_hand.Failure, match="expected one device"):
        supply_hand.parse_cells(CELLS.replace(".ends", line + "\n.ends"))


def test_parse_cells_without_mim_fails():
    with pytest.raises(supply_hand.Failure, match="cap_cmim"):
        supply_hand.parse_cells(without(CELLS, "X4"))


@pytest.mark.parametrize("name", ["X6", "X7"])
def test_parse_cells_without_vdd_path_fails(name):
    with pytest.raises(supply_hand.Failure, match="VDD-side"):
        supply_hand.parse_cells(without(CELLS, name))


def test_parse_cells_garbled_wiring_fails():
    with pytest.raises(supply_hand.Failure, match="not a number"):
        supply_hand.parse_cells(CELLS.replace("Cw2 fg vss 2f", "Cw2 fg vss 2fF"))


def test_parse_cells_empty_fails():
    with pytest.raises(supply_hand.Failure):
        supply_hand.parse_cells("")


def test_parse_cells_two_mims_on_fg_fail():
    with pytest.raises(supply_hand.Failure):
        supply_hand.parse_cells(CELLS.replace(".ends", "X9 fg vcg cap_cmim l=5u w=5u\n.ends"))


# rewire

def test_rewire_split_and_bare():
    cells = supply_hand.parse_cells(CELLS)
    text = supply_hand.rewire(CELLS, cells, split=True, bare=True)
    lines = text.splitlines()
    assert text.startswith(supply_hand.BARE_MIM)
    assert ".subckt fgtrim vdd vss vx vd vtun vtarg vcg iref prog start supply_vs supply_vcg supply_rest" in lines
    # m3 gate goes with its path
    assert "X6 vs supply_vs supply_vs supply_vs sg13_hv_pmos w=6u l=1u" in lines
    assert "X7 vcg start vcgo supply_vcg sg13_hv_pmos w=1u l=0.6u" in lines
    assert "X8 oo oo supply_rest supply_rest sg13_hv_pmos w=2u l=1u" in lines
    assert "X4 fg vcg cap_cmim_bare l=10u w=10u" in lines
    assert "X0 vd fg vs vx sg13_hv_pmos w=0.5u l=2u" in lines


def test_rewire_bare_only_keeps_vdd():
    cells = supply_hand.parse_cells(CELLS)
    text = supply_hand.rewire(CELLS, cells, split=False, bare=True)
    assert "supply_" not in text
    assert "X6 vs oo vdd vdd" in text
    assert text.count("cap_cmim_bare") == 3


# deck edits

def test_with_supplies_holds_the_other_paths():
    deck = supply_hand.with_supplies(DECK, {"vs"})
    lines = deck.splitlines()
    assert "vsupply_vs vdd supply_vs 0" in lines
    assert f"vsupply_vcg supply_vcg 0 pwl({HELD})" in lines
    assert f"vsupply_rest supply_rest 0 pwl({HELD})" in lines
    assert "xdut vdd 0 vx vd vtun vtarg vcg iref prog start supply_vs supply_vcg supply_rest fgtrim" in lines
    assert lines.index("vsupply_rest supply_rest 0 pwl(" + HELD + ")") < lines.index(
        "xdut vdd 0 vx vd vtun vtarg vcg iref prog start supply_vs supply_vcg supply_rest fgtrim")


def test_with_supplies_all_stepping():
    deck = supply_hand.with_supplies(DECK, set(supply_hand.PATHS))
    assert "pwl(" + HELD not in deck
    for path in supply_hand.PATHS:
        assert f"vsupply_{path} vdd supply_{path} 0" in deck


@pytest.mark.parametrize("level", ["13.6", "3.65", "3.61"])
def test_with_supplies_replaces_only_the_high_level(level):
    deck = DECK.replace(STEP, STEP + f" 4.5m {level} 4.6m 3.0")
    held = re.search(r"(?m)^vsupply_vcg supply_vcg 0 pwl\((.*)\)$", supply_hand.with_supplies(deck, {"vs"})).group(1)
    assert held == HELD + f" 4.5m {level} 4.6m 3.0"


def test_supply_line_without_step_fails():
    with pytest.raises(supply_hand.Failure, match="VDD step"):
        supply_hand.supply_line(DECK.replace(STEP, HELD))
    with pytest.raises(supply_hand.Failure, match="VDD step"):
        supply_hand.supply_line(DECK.replace("vdd vdd 0", "vdd2 vdd 0"))


@pytest.mark.parametrize("level", ["3.60", "3.65"])
def test_step_the_holder_cannot_hold_fails(level):
    deck = DECK.replace(STEP, STEP.replace("3.6", level))
    try:
        edited = supply_hand.with_supplies(deck, {"vs"})
    except supply_hand.Failure:
        return
    held = re.search(r"(?m)^vsupply_vcg supply_vcg 0 pwl\((.*)\)$", edited).group(1)
    assert level not in held


@pytest.mark.parametrize("line", ["", "xdut vdd 0 vx vd vtun vtarg vcg iref prog start fgtrim\n"])
def test_with_supplies_needs_one_xdut(line):
    deck = DECK.replace("xdut vdd 0 vx vd vtun vtarg vcg iref prog start fgtrim\n", line * 2)
    with pytest.raises(supply_hand.Failure, match="xdut"):
        supply_hand.with_supplies(deck, {"vs"})


def test_traced_writes_inside_control():
    deck = supply_hand.traced(DECK)
    control = deck.split(".control", 1)[1].split(".endc", 1)[0]
    assert control.endswith("wrdata trace.txt v(vcg) v(xdut.fg) v(xdut.vs)\n")


def test_deck_without_control_fails():
    with pytest.raises(ValueError):
        supply_hand.split_deck(DECK.replace(".control", "*"))


def test_operating_deck():
    cells = supply_hand.parse_cells(CELLS)
    deck, names = supply_hand.operating_deck(supply_hand.with_supplies(DECK, set(supply_hand.PATHS)), cells)
    control = deck.split(".control", 1)[1]
    # the bisection stays, the transient goes
    assert "tran" not in control and "meas" not in control
    assert control.count("op\n") == 3
    assert "alterparam vdd = 3.0" in control and "alterparam vdd = 3.6" in control
    assert control.index("alterparam vdd = 3.0") < control.index('echo "level = low"') \
        < control.index("alterparam vdd = 3.6") < control.index('echo "level = high"')
    for name in names:
        assert control.count(f"print {name}\n") == 2
    assert "let mfg_gmb = @n.xdut.x0.nsg13_hv_pmos[gmb]" in control
    assert "let ccg_mim = @c.xdut.x4.c1[capacitance]" in control
    assert "let vs_channel = 0 + @n.xdut.x6.nsg13_hv_pmos[ids]" in control
    assert "let vs_junction = -(0 + @n.xdut.x6.nsg13_hv_pmos[ijd])" in control
    assert "let vcg_channel = 0\n" in control
    assert "let vcg_junction = -(0 + @n.xdut.x7.nsg13_hv_pmos[ijd] + @n.xdut.x7.nsg13_hv_pmos[ijs])" in control
    assert "let gate_oo = v(xdut.oo) - v(vdd)" in control
    assert {"vs_total", "vcg_total", "rest_total", "gate_oo", "mtun_cgg"} <= set(names)


def test_operating_deck_without_bisection_fails():
    cells = supply_hand.parse_cells(CELLS)
    with pytest.raises(ValueError):
        supply_hand.operating_deck(DECK.replace("alterparam", "*"), cells)


# figures

def test_figures_reads_name_value_lines():
    text = "noise\nsupply_mv = 0.025\nmfg_ids = -8.935e-09  \ncurrent_na=24\n"
    assert supply_hand.figures(text) == {"supply_mv": 0.025, "mfg_ids": -8.935e-09, "current_na": 24.0}


@pytest.mark.parametrize("line", [
    "supply_mv = nan", "supply_mv = 1.2.3", "supply_mv = 0.025 mV", "supply_mv =", "supply_mv 0.025",
    "# supply_mv = 0.025",
])
def test_figures_skips_garbled_values(line):
    assert "supply_mv" not in supply_hand.figures(line + "\n")


# three_point

def test_three_point(tmp_path):
    time = numpy.linspace(0, 5e-3, 501)
    # before 3 ms, high 4 ms, after 5 ms
    vcg = 2.0 + numpy.interp(time, [0, 3e-3, 4e-3, 5e-3], [0, 0, 100e-6, 20e-6])
    fg = 1.5 - numpy.interp(time, [0, 3e-3, 4e-3, 5e-3], [0, 0, 40e-6, 0])
    vs = numpy.full_like(time, 2.2)
    numpy.savetxt(tmp_path / "trace.txt", numpy.column_stack([time, vcg, fg, vs]))
    result = supply_hand.three_point(tmp_path, (3e-3, 4e-3, 5e-3))
    assert result["vcg"] == pytest.approx(90.0, abs=1e-6)
    assert result["vcg_drift"] == pytest.approx(20.0, abs=1e-6)
    assert result["fg"] == pytest.approx(-40.0, abs=1e-6)
    assert result["fg_drift"] == pytest.approx(0.0, abs=1e-6)
    assert result["vs"] == pytest.approx(0.0, abs=1e-6)


def test_three_point_without_trace_fails(tmp_path):
    with pytest.raises(OSError):
        supply_hand.three_point(tmp_path, (3e-3, 4e-3, 5e-3))


# hand

def point(mfg_gm=200e-9, m1_gm=200e-9, mfg_gmb=0.0, mfg_gds=0.0, mi1_gds=0.0):
    return {"mfg_gm": mfg_gm, "m1_gm": m1_gm, "mfg_gmb": mfg_gmb, "mfg_gds": mfg_gds, "mi1_gds": mi1_gds}


def capacitance(ccg=100e-15, total=100e-15, source=0.0):
    return {"ccg": ccg, "total": total, "source": source}


def test_hand_current_into_vs_lowers_fg():
    # 10 nA at n*UT 50 mV is 200 nS; 1 pA / 200 nS is 5 uV
    moves = supply_hand.hand(point(), capacitance(), 1e-12, 0.0)
    assert moves["vs"] == pytest.approx(0.0, abs=1e-12)
    assert moves["fg"] == pytest.approx(-5.0, rel=1e-9)
    assert moves["vcg"] == pytest.approx(-5.0, rel=1e-9)


def test_hand_vcg_follows_ct_over_ccg():
    moves = supply_hand.hand(point(), capacitance(ccg=100e-15, total=110e-15), 1e-12, 0.0)
    assert moves["vcg"] == pytest.approx(-5.5, rel=1e-9)


def test_hand_current_into_vcg_raises_vs_and_fg():
    # m1 at 5 nA and 50 mV is 100 nS: 1 pA lifts VS by 10 uV
    moves = supply_hand.hand(point(m1_gm=100e-9), capacitance(), 0.0, 1e-12, body=False)
    assert moves["vs"] == pytest.approx(10.0, rel=1e-9)
    assert moves["fg"] == pytest.approx(10.0, rel=1e-9)
    assert moves["vcg"] == pytest.approx(10.0, rel=1e-9)


def test_hand_body_effect_of_mfg():
    # gmb/gm = 0.5, so FG rises 1.5 times VS
    moves = supply_hand.hand(point(m1_gm=100e-9, mfg_gmb=100e-9), capacitance(), 0.0, 1e-12)
    assert moves["vs"] == pytest.approx(10.0, rel=1e-9)
    assert moves["fg"] == pytest.approx(15.0, rel=1e-9)
    flat = supply_hand.hand(point(m1_gm=100e-9, mfg_gmb=100e-9), capacitance(), 0.0, 1e-12, body=False)
    assert flat["fg"] == pytest.approx(10.0, rel=1e-9)


def test_hand_body_effect_does_not_touch_the_vs_path():
    moves = supply_hand.hand(point(mfg_gmb=100e-9), capacitance(), 1e-12, 0.0)
    assert moves["fg"] == pytest.approx(-5.0, rel=1e-9)


def test_hand_output_conductances_add_to_the_follower():
    # (200 + 100 + 1 + 1) / 200 times 10 uV
    moves = supply_hand.hand(point(m1_gm=100e-9, mfg_gmb=100e-9, mfg_gds=1e-9, mi1_gds=1e-9),
                             capacitance(), 0.0, 1e-12)
    assert moves["fg"] == pytest.approx(15.1, rel=1e-9)


def test_hand_capacitance_to_vs_subtracts():
    # (200 fF * 15 uV - 10 fF * 10 uV) / 100 fF
    moves = supply_hand.hand(point(m1_gm=100e-9, mfg_gmb=100e-9),
                             capacitance(ccg=100e-15, total=200e-15, source=10e-15), 0.0, 1e-12)
    assert moves["vcg"] == pytest.approx(29.0, rel=1e-9)
    flat = supply_hand.hand(point(m1_gm=100e-9, mfg_gmb=100e-9),
                            capacitance(ccg=100e-15, total=200e-15, source=10e-15), 0.0, 1e-12, body=False)
    assert flat["vcg"] == pytest.approx(19.0, rel=1e-9)


@pytest.mark.parametrize("into_vs, into_vcg, fg", [
    # 2 pA into vs: -10 uV; 1 pA into vcg: 5 uV on VS, 7.5 uV on FG
    (2e-12, 1e-12, -2.5),
    # 1 pA into vs: -5 uV; 2 pA into vcg: 10 uV on VS, 15 uV on FG
    (1e-12, 2e-12, 10.0),
])
def test_hand_paths_add_in_both_orders(into_vs, into_vcg, fg):
    both = supply_hand.hand(point(mfg_gmb=100e-9), capacitance(), into_vs, into_vcg)
    alone = [supply_hand.hand(point(mfg_gmb=100e-9), capacitance(), into_vs, 0.0),
             supply_hand.hand(point(mfg_gmb=100e-9), capacitance(), 0.0, into_vcg)]
    assert both["fg"] == pytest.approx(fg, rel=1e-9)
    for key in ("vs", "fg", "vcg"):
        assert both[key] == pytest.approx(alone[0][key] + alone[1][key], rel=1e-9)


@pytest.mark.parametrize("key", ["mfg_gm", "m1_gm", "mfg_gds", "mi1_gds", "mfg_gmb"])
def test_hand_missing_value_fails(key):
    values = point()
    del values[key]
    with pytest.raises(KeyError):
        supply_hand.hand(values, capacitance(), 1e-12, 1e-12)


@pytest.mark.parametrize("values, capacitances", [
    (point(mfg_gm=0.0), capacitance()), (point(m1_gm=0.0), capacitance()), (point(), capacitance(ccg=0.0)),
])
def test_hand_zero_divisor_fails(values, capacitances):
    with pytest.raises(ZeroDivisionError):
        supply_hand.hand(values, capacitances, 1e-12, 1e-12)


# report

def test_report_assembles_capacitance_and_sums_paths(capsys):
    low = {
        "mi1_ids": 10e-9, "mfg_ids": 10e-9, "mi2_ids": 10e-9, "m1_ids": 10e-9,
        "mfg_gm": 200e-9, "m1_gm": 200e-9, "mfg_gmb": 100e-9, "mfg_gds": 0.0, "mi1_gds": 0.0,
        "mfg_cgg": 8e-15, "mfg_cgs": 5e-15, "mtun_cgg": 2e-15, "ccg_mim": 100e-15,
    }
    for path in supply_hand.PATHS:
        low.update({f"{path}_total": 30e-12, f"{path}_channel": 10e-12, f"{path}_junction": 20e-12})
    high = dict(low, vs_total=31e-12, vcg_total=32e-12, rest_total=35e-12)
    trace = {"vs": 0.0, "fg": 0.0, "vcg": 0.0, "vcg_drift": 0.0, "fg_drift": 0.0}
    found = {
        "deck": DECK, "printed": 0.01, "reruns": {"bench": 0.01, "bare": 0.01},
        "points": {"low": low, "high": high}, "thermal": 0.025,
        "cells": {"wiring": {"vcg": 10e-15, "vs": 5e-15, "vss": 15e-15},
                  "paths": {"vs": ["x6"], "vcg": ["x7"], "rest": ["x8"]}},
        "traces": {name: dict(trace) for name in ("vs", "vcg", "rest", "bare", "bench")},
    }
    supply_hand.report(Path("."), found)
    text = capsys.readouterr().out
    # Ccg 110 fF, C(fg, vs) 10 fF, Ct 100 + 30 + 8 + 2 = 140 fF
    assert "Ccg 110.00 fF" in text and "Ct 140.00 fF" in text and "C(fg, vs) 10.00 fF" in text
    # vs path, 1 pA: FG -5 uV, VCG 140/110 * -5
    # vcg path, 2 pA: VS 10 uV, FG 15 uV, VCG (140 * 15 - 10 * 10) / 110
    rows = {}
    for line in text.splitlines():
        match = re.match(r"\s+(.+?)\s{2,}(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\|", line)
        if match:
            rows[match.group(1)] = [float(value) for value in match.group(2, 3, 4)]
    assert rows["only the vs path steps"] == pytest.approx([0.0, -5.0, -700 / 110], abs=0.006)
    assert rows["only the vcg path steps"] == pytest.approx([10.0, 15.0, 2000 / 110], abs=0.006)
    assert rows["sum of the three"] == pytest.approx([10.0, 10.0, 1300 / 110], abs=0.006)
    without_body = float(re.search(r"without the body effect of mfg: (-?[\d.]+)", text).group(1))
    assert without_body == pytest.approx((-700 + 1300) / 110, abs=0.006)
    predicted = float(re.search(r"hand (\d\.\d+)\n", text).group(1))
    assert predicted == pytest.approx(1300 / 110 / 1e3, abs=6e-5)


# simulate and main, ngspice replaced

LEVELS = ("low", "high")


def fake_ngspice(monkeypatch, gate=0.0, rerun="supply_mv = 0.03\n", levels=LEVELS, dropped=None):
    # rerun is the log of the vs path run
    decks = {}

    def run(folder, deck, files):
        decks[folder.name] = (deck, files)
        if folder.name == "vs":
            return rerun
        if folder.name != "op":
            return "supply_mv = 0.03\n"
        names = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
        log = ""
        for level in levels:
            offset = gate[level] if isinstance(gate, dict) else gate
            log += f"level = {level}\n" + "".join(
                f"{name} = {offset if name.startswith('gate_') else 1e-9}\n"
                for name in dict.fromkeys(names) if name != dropped)
        return log

    def three_point(folder, times):
        assert list(times) == pytest.approx([3e-3, 4e-3, 5e-3], rel=1e-12, abs=0)
        return {"vs": 1.0, "fg": 2.0, "vcg": 3.0, "vs_drift": 0.0, "fg_drift": 0.0, "vcg_drift": 0.0}

    monkeypatch.setattr(supply_hand, "run", run)
    monkeypatch.setattr(supply_hand, "three_point", three_point)
    return decks


def run_folder(folder, deck=DECK, cells=CELLS, log="current_na = 24.0\nsupply_mv = 0.025\n"):
    folder.mkdir(exist_ok=True)
    for name, text in (("run.sp", deck), ("cells.spice", cells), ("run.log", log)):
        if text is not None:
            (folder / name).write_text(text)
    return folder


def test_simulate_with_ngspice_replaced(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch)
    found = supply_hand.simulate(run_folder(tmp_path / "source"))
    assert found["printed"] == 0.025
    assert set(found["reruns"]) == {"bench", "bare", "vs", "vcg", "rest"}
    assert set(found["traces"]) == {"bench", "bare", "vs", "vcg", "rest"}
    assert found["thermal"] == pytest.approx(1.380649e-23 * 398.15 / 1.602176634e-19)
    assert set(decks) == {"bench", "bare", "op", "vs", "vcg", "rest"}
    assert ".include cells.spice" in decks["bench"][0] and set(decks["bench"][1]) == {"cells.spice"}
    assert ".include bare.spice" in decks["bare"][0]
    vs_deck, vs_files = decks["vs"]
    assert "vsupply_vs vdd supply_vs 0" in vs_deck and f"vsupply_vcg supply_vcg 0 pwl({HELD})" in vs_deck
    assert "cap_cmim_bare" in vs_files["split.spice"]
    op_deck, op_files = decks["op"]
    assert "pwl(" + HELD not in op_deck and "cap_cmim_bare" not in op_files["split.spice"]


@pytest.mark.parametrize("gate, fails", [
    (0.999e-3, False), (-0.999e-3, False), (1.001e-3, True), (-1.001e-3, True),
    ({"low": 1.001e-3, "high": 0.0}, True), ({"low": 0.0, "high": 1.001e-3}, True),
])
def test_simulate_m3_gate_off_vdd(tmp_path, monkeypatch, gate, fails):
    fake_ngspice(monkeypatch, gate=gate)
    if fails:
        with pytest.raises(supply_hand.Failure, match="m3 is not held off"):
            supply_hand.simulate(run_folder(tmp_path / "source"))
    else:
        supply_hand.simulate(run_folder(tmp_path / "source"))


@pytest.mark.parametrize("changes", [{"levels": ("low",)}, {"levels": ("low", "low")}, {"dropped": "m1_gm"}])
def test_simulate_missing_operating_point_fails(tmp_path, monkeypatch, changes):
    fake_ngspice(monkeypatch, **changes)
    with pytest.raises(supply_hand.Failure, match="operating points"):
        supply_hand.simulate(run_folder(tmp_path / "source"))


@pytest.mark.parametrize("rerun", ["", "supply_mv = nan\n"])
def test_simulate_rerun_without_figure_fails(tmp_path, monkeypatch, rerun):
    fake_ngspice(monkeypatch, rerun=rerun)
    with pytest.raises(supply_hand.Failure, match="no supply_mv"):
        supply_hand.simulate(run_folder(tmp_path / "source"))


def test_main_with_ngspice_replaced_passes(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch)
    assert supply_hand.main([str(run_folder(tmp_path / "source"))]) == 0
    assert "supply_mv  run.log 0.025" in capsys.readouterr().out


def test_main_usage():
    assert supply_hand.main([]) == 2
    assert supply_hand.main(["a", "b"]) == 2


@pytest.fixture
def no_ngspice(monkeypatch):
    def run(*arguments):
        raise AssertionError("ngspice reached")

    monkeypatch.setattr(supply_hand, "run", run)


def test_main_missing_folder_fails(tmp_path, no_ngspice):
    assert supply_hand.main([str(tmp_path / "absent")]) == 1


def test_main_empty_folder_fails(tmp_path, no_ngspice):
    assert supply_hand.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("missing", ["deck", "cells", "log"])
def test_main_missing_file_fails(tmp_path, no_ngspice, missing):
    assert supply_hand.main([str(run_folder(tmp_path / "source", **{missing: None}))]) == 1


@pytest.mark.parametrize("changes", [
    {"log": ""},
    {"log": "supply_mv = nan\n"},
    {"cells": ""},
    {"cells": CELLS.replace("X0 ", "")},
    {"deck": DECK.replace("vcg_after", "vcg_later")},
    {"deck": DECK.replace("at=5m", "at=5ms")},
    {"deck": DECK.replace(STEP, HELD)},
    {"deck": DECK.replace("xdut", "xcell")},
    {"deck": DECK.replace(".control", "*")},
])
def test_main_garbled_input_fails(tmp_path, no_ngspice, changes, capsys):
    assert supply_hand.main([str(run_folder(tmp_path / "source", **changes))]) == 1
    assert capsys.readouterr().err.startswith("supply_hand: ")

