import re
import subprocess
from pathlib import Path

import pytest

from calm.checks import divider

CASES = Path(__file__).parent / "cases" / "divider"


def expected_small():
    per_area, overlap = divider.gate_oxide("sg13_hv_pmos")
    ccg = divider.mim_capacitance(10, 10)
    gate = per_area * 1e-6 * (1e-6 + 2 * overlap)
    total = ccg + gate + 10e-15
    return (ccg + 2e-15) / total, (1e-15 + per_area * 1e-6 * overlap) / total


def test_hand_ratios_of_a_small_cell():
    found = divider.hand((CASES / "small.spice").read_text())
    cg, drain = expected_small()
    assert found["cg_ratio"] == pytest.approx(cg, rel=1e-9)
    assert found["drain_ratio"] == pytest.approx(drain, rel=1e-9)
    # 1.5 fF/um2 of MIM over 100 um2, and the oxide of a 7 nm hv gate
    assert found["ccg_ff"] == pytest.approx(150.0, rel=0.01)
    assert divider.gate_oxide("sg13_hv_pmos")[0] == pytest.approx(4.97e-3, rel=0.02)


@pytest.mark.parametrize("scale, good", [(1 + divider.CG_TOLERANCE * 1.02, False), (1 + divider.CG_TOLERANCE * 0.98, True),
                                         (1 - divider.CG_TOLERANCE * 1.02, False), (1 - divider.CG_TOLERANCE * 0.98, True)])
def test_cg_ratio_limits(scale, good):
    hand = {"cg_ratio": 0.9, "drain_ratio": 0.002}
    assert (divider.compare({"cg_ratio": 0.9 * scale, "drain_ratio": 0.002}, hand) == []) is good


@pytest.mark.parametrize("scale, good", [(divider.DRAIN_FACTOR * 1.01, False), (divider.DRAIN_FACTOR * 0.99, True),
                                         (1 / (divider.DRAIN_FACTOR * 1.01), False), (1 / (divider.DRAIN_FACTOR * 0.99), True)])
def test_drain_ratio_limits(scale, good):
    hand = {"cg_ratio": 0.9, "drain_ratio": 0.002}
    assert (divider.compare({"cg_ratio": 0.9, "drain_ratio": 0.002 * scale}, hand) == []) is good


def test_swapped_figures_fail():
    hand = {"cg_ratio": 0.92, "drain_ratio": 0.0017}
    assert divider.compare({"cg_ratio": 0.93, "drain_ratio": 0.0018}, hand) == []
    assert len(divider.compare({"cg_ratio": 0.0018, "drain_ratio": 0.93}, hand)) == 2


def test_half_the_capacitor_fails():
    hand = {"cg_ratio": 0.92, "drain_ratio": 0.0017}
    assert divider.compare({"cg_ratio": 0.46, "drain_ratio": 0.0034}, hand)


def test_missing_figure_fails():
    assert divider.compare({"cg_ratio": 0.92}, {"cg_ratio": 0.92, "drain_ratio": 0.0017})


@pytest.mark.parametrize("line", ["R1 fg vdd 1e12", "X9 vcg fg cap_cmim l=10u w=10u"])
def test_garbled_netlist_fails(line):
    text = (CASES / "small.spice").read_text().replace(".ends small", f"{line}\n.ends small")
    with pytest.raises(divider.DividerError):
        divider.hand(text)


def test_no_capacitor_fails():
    text = "\n".join(line for line in (CASES / "small.spice").read_text().splitlines() if "cap_cmim" not in line)
    with pytest.raises(divider.DividerError, match="no capacitor"):
        divider.hand(text)


def test_missing_netlist_fails(tmp_path):
    assert divider.main([str(tmp_path / "none.spice"), "0.9", "0.002"]) == 1


def test_bench_against_hand_at_tt():
    """The coupling bench on the extracted fgcell, against the hand ratios of the same netlist."""
    subprocess.run(["signoff", "extract", "signoff/fgtrim.toml", "fgcell"], check=True, capture_output=True)
    done = subprocess.run(["signoff", "sim", "signoff/fgtrim.toml", "couple", "--corner", "tt"], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"\b(cg_ratio|drain_ratio)=([-+\d.eE]+)", done.stdout))
    bench = {name: float(value) for name, value in figures.items()}
    hand = divider.hand(Path("build/extracted/fgcell.spice").read_text())
    assert divider.compare(bench, hand) == []
