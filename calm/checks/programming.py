"""Programming figures of fgtrim from the lines that the programming bench prints, one per target.

Usage: python -m calm.checks.programming RUN.LOG"""

import math
import re
import sys
from pathlib import Path

FIELDS = ("target", "erased", "release", "charge", "exit", "slope_charge", "slope_a", "slope_b", "fgmax", "readback",
          "start", "end", "window")
LINE = re.compile(r"^programmed\b(.*)$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TARGETS = 5


class ProgrammingError(RuntimeError):
    pass


def parse(text: str) -> list:
    """One dict of FIELDS for each 'programmed' line, in target order."""
    found = []
    for match in LINE.finditer(text):
        words = match[1].split()
        pairs = dict(zip(words[0::2], words[1::2]))
        if len(words) != 2 * len(FIELDS) or set(pairs) != set(FIELDS):
            raise ProgrammingError(f"unreadable line: programmed{match[1]}")
        if not all(re.fullmatch(NUMBER, value) for value in pairs.values()):
            raise ProgrammingError(f"a value is not a number: programmed{match[1]}")
        found.append({name: float(value) for name, value in pairs.items()})
    if len(found) != TARGETS:
        raise ProgrammingError(f"{len(found)} targets programmed, not {TARGETS}")
    found.sort(key=lambda row: row["target"])
    if len({row["target"] for row in found}) != TARGETS:
        raise ProgrammingError("a target was programmed twice")
    return found


def plateau_ccg(row: dict) -> float:
    """Ccg as the injected charge over the VCG step between two points of the plateau."""
    step = row["slope_b"] - row["slope_a"]
    if step <= 0 or row["slope_charge"] <= 0:
        raise ProgrammingError(f"the {row['target']:g} V target shows no plateau, so Ccg is unknown")
    return row["slope_charge"] / step


def figures(rows: list) -> dict:
    """converge_mv, time_ms, residual_mv, resolution_bits, read_lo_v, fg_stress_v, exit_shift_mv,
    vcg_erased_v and erased_run_v."""
    low, high = rows[0], rows[-1]
    # Every target starts from the same erased state, and only the highest ramps under every fault
    ccg = plateau_ccg(high)
    errors = [row["release"] + row["charge"] / ccg - row["target"] for row in rows]
    slope = (high["readback"] - low["readback"]) / (high["target"] - low["target"])
    residuals = [row["readback"] - (low["readback"] + slope * (row["target"] - low["target"])) for row in rows[1:-1]]
    worst = max(abs(value) for value in residuals)
    time = high["end"] - high["start"] if high["end"] > 0 else high["window"]
    return {
        "converge_mv": 1000 * max(abs(value) for value in errors),
        "time_ms": 1000 * time,
        "residual_mv": 1000 * worst,
        "resolution_bits": math.log2((high["target"] - low["target"]) / max(worst, 1e-9)),
        "read_lo_v": low["readback"],
        "fg_stress_v": max(row["fgmax"] for row in rows),
        "exit_shift_mv": 1000 * max(abs(row["exit"]) for row in rows) / ccg,
        "vcg_erased_v": max((row["release"] for row in rows), key=lambda value: abs(value - low["release"])),
        "erased_run_v": max((row["erased"] for row in rows), key=lambda value: abs(value - low["erased"])),
    }


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[-1])
        return 2
    try:
        values = figures(parse(Path(argv[0]).read_text(errors="replace")))
    except (OSError, ProgrammingError) as error:
        print(f"programming: cannot take the figures: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
