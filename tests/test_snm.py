import shutil
from pathlib import Path

import numpy as np
import pytest

from calm.checks import snm

RUN = Path(__file__).parent / "cases" / "snm" / "run"
VDD = 1.2


def inverter(threshold, gain=4.0, forced=None):
    """(forced, read) of an inverter falling linearly from vdd to 0 through vdd/2 at threshold."""
    half_width = VDD / (2 * gain)
    if forced is None:
        forced = np.array([0, threshold - half_width, threshold + half_width, VDD])
    return np.column_stack([forced, np.clip(VDD / 2 - gain * (forced - threshold), 0, VDD)])


def bit_line(trip, low=0.0):
    """(bit line, stored node) falling from vdd in 1 mV steps, the node through vdd/2 at trip."""
    line = np.linspace(VDD, low, round((VDD - low) * 1000) + 1)
    return np.column_stack([line, np.clip(VDD / 2 + 100 * (line - trip), 0, VDD)])


def test_piecewise_linear_pair():
    # gain 4 about 0.6 V: kinks at a = 0.45 and b = 0.75; the square runs from the kink (0, b) of the
    # second curve to the kink (a, vdd) of the first, side a = vdd/2 (1 - 1/gain)
    assert snm.lobes(inverter(0.6), inverter(0.6), VDD) == pytest.approx((0.45, 0.45), abs=1e-9)


def test_step_pair_gives_half_the_supply():
    # rail-to-rail steps at vdd/2: each lobe is the square [0, 0.6] x [0.6, 1.2]
    assert snm.lobes(inverter(0.6, 1e6), inverter(0.6, 1e6), VDD) == pytest.approx((0.6, 0.6), abs=1e-5)


@pytest.mark.parametrize("first, second, expected", [(0.5, 0.6, (0.37, 0.47)), (0.7, 0.6, (0.47, 0.37)),
                                                     (0.6, 0.5, (0.47, 0.37))])
def test_smaller_lobe_in_either_order(first, second, expected):
    # gain 4, thresholds 0.5 and 0.6: squares from the kink (0, 0.75) of the second curve to (0.37, 1.12)
    # on the first, and from the kink (0.65, 0) of the first to (1.12, 0.47) on the second; 0.7 and 0.6
    # is the same butterfly turned about its centre, and swapping the sweeps mirrors it
    assert snm.lobes(inverter(first), inverter(second), VDD) == pytest.approx(expected, abs=1e-9)


def test_non_uniform_sweeps():
    steps = np.linspace(0, 1, 400)
    forward = inverter(0.5, forced=VDD * steps ** 2)
    backward = inverter(0.6, forced=VDD * np.sqrt(steps))[::-1]
    assert snm.lobes(forward, backward, VDD) == pytest.approx((0.37, 0.47), abs=1e-3)


def test_single_crossing_fails():
    forced = np.linspace(0, VDD, 1201)
    # gain 0.5 crosses once, at 0.6 V; a pull-down that cannot bring QB below 0.7 V leaves only Q low
    low_gain = np.column_stack([forced, 0.9 - 0.5 * forced])
    weak = np.column_stack([forced, np.clip(VDD / 2 - 4 * (forced - 0.6), 0.7, VDD)])
    for forward, backward in [(low_gain, low_gain), (weak, inverter(0.6)), (inverter(0.6), weak)]:
        with pytest.raises(snm.MarginError, match="not bistable"):
            snm.lobes(forward, backward, VDD)


@pytest.mark.parametrize("edit", [
    lambda points: points[points[:, 0] <= 1.0],
    lambda points: np.column_stack([points[:, 0], VDD - points[:, 1]]),
    lambda points: np.column_stack([points[:, 0], 0.6 + 0.5 * np.sin(10 * points[:, 0])]),
    lambda points: np.vstack([points[:600], [[0.6, np.nan]], points[601:]]),
    lambda points: points[np.r_[0:600, 599:1201]],
    lambda points: points[:0],
])
def test_garbage_curves_fail(edit):
    forward = inverter(0.6, forced=np.linspace(0, VDD, 1201))
    with pytest.raises(snm.MarginError):
        snm.lobes(edit(forward), inverter(0.6), VDD)


@pytest.mark.parametrize("trip, low", [(0.31, 0.0), (0.301, 0.3)])
def test_write_trip(trip, low):
    assert snm.write_trip(bit_line(trip, low), VDD) == pytest.approx(trip, abs=1e-9)


@pytest.mark.parametrize("sweep", [bit_line(0.299, 0.3), bit_line(-0.1), bit_line(1.0)[::-1]])
def test_write_that_never_flips_fails(sweep):
    with pytest.raises(snm.MarginError):
        snm.write_trip(sweep, VDD)


@pytest.mark.parametrize("name, text", [
    ("read_q.txt", None),
    ("hold_qb.txt", ""),
    ("write_q.txt", " 1.2  1.2\n 0.8  1.15 garbled\n"),
    ("read_qb.txt", " 0 1.2\n 0.6 nan\n 1.2 0\n"),
    ("write_qb.txt", " 1.20000000e+00  1.20000000e+00 \n 1.20000000e+00  0.00000000e+00 \n"),
])
def test_broken_run_fails(tmp_path, capsys, name, text):
    shutil.copytree(RUN, tmp_path, dirs_exist_ok=True)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(snm.MarginError, match=name):
        snm.figures(tmp_path, VDD)
    assert snm.main([str(tmp_path), "1.2"]) == 1
    out = capsys.readouterr().out
    assert out.startswith("snm: cannot take the margins:") and out.count("\n") == 1


def test_command_line_prints_millivolts(capsys):
    # read: thresholds 0.5 and 0.6 at gain 4; hold: 0.6 at gain 6, a = 0.5; write: the Q side
    # crosses 0.6 V halfway between 0.35 and 0.3 V, the QB side at 0.4 V
    assert snm.main([str(RUN), "1.2"]) == 0
    assert capsys.readouterr().out == "read_snm_mv = 370\nhold_snm_mv = 500\nwrite_trip_mv = 325\n"
    assert snm.main([str(RUN)]) == 2
    assert snm.main([str(RUN), "vdd"]) == 2


def test_worse_write_side_in_either_order(tmp_path, capsys):
    # the Q side trips at 0.325 V and the QB side at 0.4 V; swapped, the QB side is the worse one
    shutil.copytree(RUN, tmp_path, dirs_exist_ok=True)
    first, second = (tmp_path / "write_q.txt").read_text(), (tmp_path / "write_qb.txt").read_text()
    (tmp_path / "write_q.txt").write_text(second)
    (tmp_path / "write_qb.txt").write_text(first)
    assert snm.figures(tmp_path, VDD)["write_trip_mv"] == pytest.approx(325)
    assert snm.figures(RUN, VDD)["write_trip_mv"] == pytest.approx(325)
