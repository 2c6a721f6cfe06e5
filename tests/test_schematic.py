import pytest

from calm.checks import schematic

LIMITS = {"spec": [
    {"name": "gain", "figure": "ac.gain_db", "min": 50},
    {"name": "gain_mc", "figure": "ac.gain_db", "min": 50, "samples": 10},
    {"name": "fast", "figure": "ac.speed", "min": 1, "stretch": True},
]}
TABLE = schematic.rows(LIMITS)


def output(corner_values=(60, 55, 58), sample_values=tuple(range(51, 61))):
    """Run folders as signoff sim leaves them: {folder name: run.log text}."""
    logs = {corner: f"gain_db = {value}\nother = 1\n" for corner, value in zip(("tt", "ss_hot", "ff_cold"), corner_values)}
    logs |= {f"tt_sample_{n}": f"gain_db = {value}\n" for n, value in enumerate(sample_values, 1)}
    return logs


def verdict(logs, pending=(), folder=None):
    for name, text in logs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text)
    return schematic.judge(TABLE, {"ac": schematic.runs(folder)}, set(pending))


@pytest.fixture
def runs_folder(tmp_path):
    return tmp_path / "ac"


def test_stretch_rows_are_left_out():
    assert [row[0] for row in TABLE] == ["gain", "gain_mc"]


def test_clean_proof_passes(runs_folder):
    lines, result = verdict(output(), folder=runs_folder)
    assert result == "PASS"
    assert "pass gain: 55 (at least 50)" in lines and "pass gain_mc: 51 (at least 50)" in lines


@pytest.mark.parametrize("value, result", [(50, "PASS"), (49.999, "FAIL")])
def test_just_past_the_limit(value, result, runs_folder):
    assert verdict(output(corner_values=(60, value, 58)), folder=runs_folder)[1] == result


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(order, runs_folder):
    lines, _ = verdict(output(sample_values=tuple(range(51, 61))[::order]), folder=runs_folder)
    assert "pass gain_mc: 51 (at least 50)" in lines


def test_a_miss_on_the_pending_list_is_open(runs_folder):
    lines, result = verdict(output(corner_values=(60, 40, 58)), ["schematic:fgtrim:gain*"], runs_folder)
    assert result == "OPEN" and lines[0] == "open gain (at least 50): 40 at ss_hot"


def test_a_row_with_nothing_failing_must_go(runs_folder):
    assert verdict(output(), ["schematic:fgtrim:*"], runs_folder)[1] == "FAIL"


def garbled(logs, kind):
    if kind == "error":
        logs["ss_hot"] = "Error: Transient op failed, timestep too small\n"
    elif kind == "word":
        logs["ss_hot"] = "gain_db = none\n"
    elif kind == "missing run":
        del logs["tt_sample_4"]
    elif kind == "nothing":
        logs.clear()
    return logs


@pytest.mark.parametrize("kind", ["error", "word", "missing run", "nothing"])
def test_missing_or_garbled_figures_fail(kind, runs_folder):
    assert verdict(garbled(output(), kind), folder=runs_folder)[1] == "FAIL"


def test_limits_without_a_bound_fail():
    with pytest.raises(schematic.SchematicError):
        schematic.rows({"spec": [{"name": "gain", "figure": "ac.gain_db"}]})
