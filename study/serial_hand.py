"""Serial converge and disturb figures against one cell's injection current worked by hand.

Usage: python study/serial_hand.py RUN.LOG [CORNER]   (a run log of benches/serial.sp; CORNER tt by default)

Converge: the 3.2 V cell injects at its plateau rate, taken from its printed Is and Vsd, from its
release until its current falls through 10%, and that charge over Ccg is its VCG step. Disturb: a
cell that is not selected injects only while it runs in its own loop at the programming VX with
its drain at the run value, at the entry and at the exit. There Vsd follows VX and the drain, so
the charge is the rate at the printed loop point times an effective time: Vinj over the slew of Vsd
for each ramp, plus the flat parts, from the bench's timing."""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from calm.checks import arrayprog  # noqa: E402
from calm.checks.programming import plateau_ccg  # noqa: E402

DECK = ROOT / "benches" / "serial.sp"
LIMITS = ROOT / "signoff" / "fgarray.limits.toml"


def deck_params(text: str) -> dict:
    """The plain numeric .param lines of the deck, in SI units."""
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    return {name: float(value) * scale[unit]
            for name, value, unit in re.findall(r"(?m)^\.param (\w+) = ([0-9.]+)(m|u|n)?\s*$", text)}


def rate(params: dict, source: float, vsd: float) -> float:
    return (params["inj_iref"] * (abs(source) / params["inj_isref"]) ** params["inj_alpha"]
            * math.exp((vsd - params["inj_vref"]) / params["inj_vinj"]))


def loop_time(deck: dict, params: dict, vsd_loop: float) -> float:
    """Time at the loop point's rate that gives the same charge as the entry and the exit."""
    vinj = params["inj_vinj"]
    vx_step = deck["vx_prog"] - deck["vx_run"]
    vd_step = deck["vd_hold"] - deck["vd_run"]
    # entry: VX ramps over 1 ms, 20 us flat, VD rises over 50 us
    entry = vinj / (vx_step / 1e-3) + 20e-6 + vinj / (vd_step / 50e-6)
    # exit: VD falls over 0.5 ms, 0.1 ms flat, VX falls over 1 ms
    leave = vinj / (vd_step / 0.5e-3) + 0.1e-3 + vinj / (vx_step / 1e-3)
    return entry + leave


def compare(cells: dict, corner: dict, deck: dict) -> dict:
    params = corner["params"]
    high = max(cells.values(), key=lambda row: row["target"])
    ccg = plateau_ccg(high)
    plateau = rate(params, high["source"], high["vsd"])
    inject = (high["end"] if high["end"] > 0 else high["window"]) - high["start"]
    step_hand = plateau * inject / ccg
    step_run = high["charge"] / ccg
    worst = max(cells, key=lambda cell: cells[cell]["before"] + cells[cell]["after"])
    row = cells[worst]
    disturb_hand = rate(params, row["run_source"], row["run_vsd"]) * loop_time(deck, params, row["run_vsd"]) / ccg
    disturb_run = (row["before"] + row["after"]) / ccg
    return {"ccg_ff": ccg * 1e15, "plateau_pa": plateau * 1e12, "inject_ms": inject * 1e3,
            "step_hand_mv": step_hand * 1e3, "step_run_mv": step_run * 1e3,
            "disturb_cell": worst, "disturb_hand_mv": disturb_hand * 1e3, "disturb_run_mv": disturb_run * 1e3}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(__doc__.splitlines()[2])
        return 2
    name = argv[1] if len(argv) == 2 else "tt"
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        print(f"serial_hand: no corner {name}")
        return 1
    try:
        cells = arrayprog.parse(Path(argv[0]).read_text(errors="replace"))
        found = compare(cells, corners[name], deck_params(DECK.read_text()))
    except (OSError, RuntimeError, KeyError) as error:
        print(f"serial_hand: {error}")
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
