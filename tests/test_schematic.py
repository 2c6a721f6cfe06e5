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


def test_corners_samples_and_key_follow_the_block(tmp_path):
    corners = ("tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold")
    table = schematic.rows({"spec": [
        {"name": "read_margin", "figure": "margins.read_snm_mv", "min": 150},
        {"name": "read_margin_mc", "figure": "margins.read_snm_mv", "min": 150, "samples": 30},
    ]})
    folder = tmp_path / "margins"
    logs = {corner: "read_snm_mv = 200\n" for corner in corners} | {f"tt_sample_{n}": "read_snm_mv = 190\n" for n in range(1, 31)}
    for name, text in logs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text)
    measured = {"margins": schematic.runs(folder, corners)}
    assert schematic.judge(table, measured, set(), "schematic:sram:", len(corners))[1] == "PASS"
    # a corner that printed nothing, and one sample fewer than the row asks for
    (folder / "sf_cold" / "run.log").write_text("")
    (folder / "tt_sample_30" / "run.log").write_text("")
    broken = {"margins": schematic.runs(folder, corners)}
    lines, result = schematic.judge(table, broken, set(), "schematic:sram:", len(corners))
    assert result == "FAIL" and "no read_snm_mv at sf_cold" in lines[0] and "no read_snm_mv at tt sample 30" in lines[1]
    # the miss is open only under the block's own key
    assert schematic.judge(table, broken, {"schematic:fgtrim:*"}, "schematic:sram:", len(corners))[1] == "FAIL"
    assert schematic.judge(table, broken, {"schematic:sram:*"}, "schematic:sram:", len(corners))[1] == "OPEN"


def test_a_bench_run_at_one_corner_alone(runs_folder):
    logs = {"tt": "gain_db = 60\n"} | {f"tt_sample_{n}": f"gain_db = {50 + n}\n" for n in range(1, 11)}
    for name, text in logs.items():
        (runs_folder / name).mkdir(parents=True)
        (runs_folder / name / "run.log").write_text(text)
    lines, result = schematic.judge(TABLE, {"ac": schematic.runs(runs_folder)}, set(), corners=3, alone={"ac": "tt"})
    assert result == "PASS" and "pass gain: 60 (at least 50, at tt alone)" in lines
    # without the tt run the row has no figure at all
    (runs_folder / "tt" / "run.log").write_text("")
    assert schematic.judge(TABLE, {"ac": schematic.runs(runs_folder)}, set(), corners=3, alone={"ac": "tt"})[1] == "FAIL"


@pytest.mark.parametrize("words", [["pattern"], ["pattern=nokit_corner"], ["=tt"]])
def test_bad_corner_argument_fails(words):
    with pytest.raises(schematic.SchematicError):
        schematic.parse_alone(words, ("tt", "ss_hot"))
