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
    assert found["time_ms"] == pytest.approx(2.8989, abs=1e-9)
    # line through (1.6, 1.2) and (3.2, 2.8): 1.6, 2.0, 2.4 at the inner targets
    assert found["residual_mv"] == pytest.approx(0.3, abs=1e-9)
    assert found["resolution_bits"] == pytest.approx(math.log2(1.6 / 0.3e-3))
    assert found["read_lo_v"] == 1.2 and found["fg_stress_v"] == 3.1 and found["vcg_erased_v"] == 1.0


def test_worst_picked_in_either_order():
    reversed_lines = "\n".join(reversed(CASE.splitlines()))
    assert programming.figures(rows(reversed_lines)) == programming.figures(rows())
    # unequal errors, the larger one first above and then below the target
    first = CASE.replace("charge 9e-14", "charge 9.075e-14")
    second = CASE.replace("charge 9e-14", "charge 8.85e-14").replace("charge 3.285e-13", "charge 3.3075e-13")
    assert programming.figures(rows(first))["converge_mv"] == pytest.approx(10.0, abs=1e-9)
    assert programming.figures(rows(second))["converge_mv"] == pytest.approx(10.0, abs=1e-9)


def test_injection_that_never_ends_gives_the_window():
    text = CASE.replace("end 0.0029", "end -1")
    assert programming.figures(rows(text))["time_ms"] == pytest.approx(40 - 0.0011)


@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("readback 1.2 ", "readback nan "),
    lambda text: text.replace("fgmax 2.7 ", ""),
    lambda text: text.replace("ccg 1.5e-13", "ccg -1.5e-13", 1),
    lambda text: text + "\nprogrammed target 3.2 release 1.0 charge 3.285e-13 ccg 1.5e-13 fgmax 3.1 readback 2.8 end 0.0029 window 40e-3",
    lambda text: "",
])
def test_missing_or_garbled_lines_fail(edit):
    with pytest.raises(programming.ProgrammingError):
        rows(edit(CASE))


def test_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(CASE)
    assert programming.main([str(log)]) == 0
    assert "converge_mv = 10" in capsys.readouterr().out
    assert programming.main([str(tmp_path / "none.log")]) == 1
