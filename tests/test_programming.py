import math
from pathlib import Path

import pytest

from calm.checks import programming

CASE = (Path(__file__).parent / "cases" / "programming" / "tt.txt").read_text()


def rows(text=CASE):
    return programming.parse(text)


def test_figures_of_a_known_run():
    found = programming.figures(rows())
    # VCGq = 1.0 + 3.285e-13 / 1.5e-13 = 3.19 for the top target, the worst of the five
    assert found["converge_mv"] == pytest.approx(10.0, abs=1e-9)
    # from the end of the START pulse, not from the start of the run
    assert found["time_ms"] == pytest.approx(2.9, abs=1e-9)
    # line through (1.6, 1.2) and (3.2, 2.8): 1.6, 2.0, 2.4 at the inner targets
    assert found["residual_mv"] == pytest.approx(0.3, abs=1e-9)
    assert found["resolution_bits"] == pytest.approx(math.log2(1.6 / 0.3e-3))
    assert found["read_lo_v"] == 1.2 and found["fg_stress_v"] == 3.1 and found["vcg_erased_v"] == 1.0
    # 3e-17 C over 1.5e-13 F, the largest exit charge, in the middle of the five
    assert found["exit_shift_mv"] == pytest.approx(0.2, abs=1e-9)
    assert found["erased_run_v"] == 0.13


def test_worst_picked_in_either_order():
    reversed_lines = "\n".join(reversed(CASE.splitlines()))
    assert programming.figures(rows(reversed_lines)) == programming.figures(rows())
    # unequal errors, the larger one first above and then below the target
    first = CASE.replace("charge 9e-14", "charge 9.075e-14")
    second = CASE.replace("charge 9e-14", "charge 8.85e-14").replace("charge 3.285e-13", "charge 3.3075e-13")
    assert programming.figures(rows(first))["converge_mv"] == pytest.approx(10.0, abs=1e-9)
    assert programming.figures(rows(second))["converge_mv"] == pytest.approx(10.0, abs=1e-9)


def test_exit_shift_is_the_largest_magnitude_in_either_order():
    negative = CASE.replace("exit -1.5e-17", "exit -4.5e-17")
    assert programming.figures(rows(negative))["exit_shift_mv"] == pytest.approx(0.3, abs=1e-9)
    reversed_lines = "\n".join(reversed(negative.splitlines()))
    assert programming.figures(rows(reversed_lines))["exit_shift_mv"] == pytest.approx(0.3, abs=1e-9)


def test_injection_that_never_ends_gives_the_window():
    text = CASE.replace("end 0.0035041", "end -1")
    assert programming.figures(rows(text))["time_ms"] == pytest.approx(40)


def test_target_that_never_injects_counts_its_whole_error():
    # a START that does nothing leaves the 1.6 V target latched at the clamp: no plateau of its own,
    # and VCGq is the latched VCG
    latched = "release 1.0 charge 9e-14 exit 1.5e-17 slope_charge 1.5e-14 slope_a 1.05 slope_b 1.15"
    text = CASE.replace(latched, "release 2.35 charge 1e-19 exit 1e-19 slope_charge 1e-20 slope_a 2.35 slope_b 2.35")
    assert programming.figures(rows(text))["converge_mv"] == pytest.approx(750, abs=0.01)


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("readback 1.2 ", "readback nan "),
    lambda text: text.replace("fgmax 2.7 ", ""),
    lambda text: text.replace("exit 1.5e-17 ", "exit garbled "),
    lambda text: "\n".join(text.splitlines()[:-1] + [text.splitlines()[-1].replace("slope_b 1.15", "slope_b 1.05")]),
    lambda text: text + "\n" + text.splitlines()[-1],
    lambda text: "",
])
def test_missing_or_garbled_lines_fail(edit):
    with pytest.raises(programming.ProgrammingError):
        programming.figures(rows(edit(CASE)))


def test_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(CASE)
    assert programming.main([str(log)]) == 0
    assert "converge_mv = 10" in capsys.readouterr().out
    assert programming.main([str(tmp_path / "none.log")]) == 1
