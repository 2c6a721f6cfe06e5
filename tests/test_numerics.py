from pathlib import Path

import pytest

from calm.checks import numerics

OUTPUT = """program tt max_step=1e-05: fgmax=3.01..3.02, converge_mv=11.71, time_ms=2.8977, residual_mv=0.42, read_lo_v=1.2247
program tt max_step=5e-06: fgmax=3.01..3.02, converge_mv=11.72, time_ms=2.8977, residual_mv=0.32, read_lo_v=1.225
row converge_error, met: 11.7192 mV (at most 25) at tt max_step=5e-06"""
BASE = {"converge_mv": 11.71, "residual_mv": 0.42}


def test_figures_of_each_run():
    assert numerics.figures(OUTPUT, "max_step=1e-05") == BASE
    assert numerics.figures(OUTPUT, "max_step=5e-06") == {"converge_mv": 11.72, "residual_mv": 0.32}


@pytest.mark.parametrize("name, limit", sorted(numerics.LIMITS.items()))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_each_limit_in_both_directions(name, limit, sign):
    near = dict(BASE, **{name: BASE[name] + sign * limit * 0.99})
    past = dict(BASE, **{name: BASE[name] + sign * limit * 1.01})
    assert numerics.compare(BASE, {"variant": near}) == []
    assert len(numerics.compare(BASE, {"variant": past})) == 1


def test_every_variant_is_judged():
    moved = dict(BASE, converge_mv=BASE["converge_mv"] + 2)
    found = numerics.compare(BASE, {"half step": BASE, "trapezoidal": moved})
    assert found == ["trapezoidal moved converge_mv by 2 (limit 1)"]
    found = numerics.compare(BASE, {"half step": moved, "trapezoidal": BASE})
    assert found == ["half step moved converge_mv by 2 (limit 1)"]


@pytest.mark.parametrize("output, label", [
    (OUTPUT, "trapezoidal=1"),
    (OUTPUT.replace("residual_mv=0.42", "residual_mv=none"), "max_step=1e-05"),
    (OUTPUT.replace(", converge_mv=11.71", ""), "max_step=1e-05"),
    ("program tt max_step=1e-05: ngspice: Error: Transient op failed", "max_step=1e-05"),
    ("", "max_step=1e-05"),
])
def test_missing_or_garbled_run_fails(output, label):
    with pytest.raises(numerics.NumericsError):
        numerics.figures(output, label)


def test_label_with_a_decimal_point():
    text = "program tt trapezoidal=1.0: converge_mv=11.7, residual_mv=0.4"
    assert numerics.figures(text, "trapezoidal=1") == {"converge_mv": 11.7, "residual_mv": 0.4}


def test_bench_sets_the_integrator_after_each_reset():
    # reset reads the deck's options again, so a trapezoidal switch before it would do nothing
    deck = (Path(__file__).parents[1] / "benches" / "program.sp").read_text()
    loop = deck[deck.index("foreach target"):]
    assert loop.index("reset") < loop.index("option method=trap") < loop.index("tran ")
    assert "option method=trap" not in deck[:deck.index("foreach target")]
