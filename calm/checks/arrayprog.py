"""Array programming figures from the per-cell lines that the serial and parallel benches print.

Usage: python -m calm.checks.arrayprog RUN.LOG"""

import re
import sys
from pathlib import Path

from calm.checks.programming import plateau_ccg

FIELDS = ("index", "target", "release", "charge", "before", "after", "slope_charge", "slope_a", "slope_b", "source",
          "vsd", "run_source", "run_vsd", "fgd_max", "dfg_max", "tun_max", "readback", "select", "start", "end", "window")
CELLS = tuple(f"r{row}c{column}" for row in range(2) for column in range(4))
LINE = re.compile(r"^cell\b(.*)$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ArrayError(RuntimeError):
    pass


def parse(text: str) -> dict:
    """{cell: {field: value}} from the 'cell' lines, one for each of the eight cells."""
    found = {}
    for match in LINE.finditer(text):
        words = match[1].split()
        if not words or words[0] not in CELLS:
            raise ArrayError(f"unknown cell: cell{match[1]}")
        pairs = dict(zip(words[1::2], words[2::2]))
        if len(words) != 1 + 2 * len(FIELDS) or set(pairs) != set(FIELDS):
            raise ArrayError(f"unreadable line: cell{match[1]}")
        if not all(re.fullmatch(NUMBER, value) for value in pairs.values()):
            raise ArrayError(f"a value is not a number: cell{match[1]}")
        if words[0] in found:
            raise ArrayError(f"cell {words[0]} printed twice")
        found[words[0]] = {name: float(value) for name, value in pairs.items()}
    if missing := [cell for cell in CELLS if cell not in found]:
        raise ArrayError(f"no line for {', '.join(missing)}")
    return found


def figures(cells: dict) -> dict:
    """converge_mv, disturb_mv, time_ms and fg_stress_v, each the worst over the cells, and the cell
    that sets each. Ccg comes from the plateau of the cell with the highest target, the last one
    selected; time runs from the first select to the end of injection in the last cell."""
    order = sorted(cells, key=lambda cell: cells[cell]["index"])
    first, last = cells[order[0]], cells[order[-1]]
    ccg = plateau_ccg(max(cells.values(), key=lambda row: row["target"]))
    errors = {cell: abs(row["release"] + row["charge"] / ccg - row["target"]) for cell, row in cells.items()}
    disturbs = {cell: (row["before"] + row["after"]) / ccg for cell, row in cells.items()}
    stresses = {cell: max(row["fgd_max"], row["dfg_max"], row["tun_max"]) for cell, row in cells.items()}
    end = last["end"] if last["end"] > 0 else last["window"]
    converge, disturb, stress = (max(table, key=table.get) for table in (errors, disturbs, stresses))
    return {
        "converge_mv": (1000 * errors[converge], converge),
        "disturb_mv": (1000 * disturbs[disturb], disturb),
        "time_ms": (1000 * (end - first["select"]), order[-1]),
        "fg_stress_v": (stresses[stress], stress),
    }


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[-1])
        return 2
    try:
        values = figures(parse(Path(argv[0]).read_text(errors="replace")))
    except (OSError, ArrayError, RuntimeError) as error:
        print(f"arrayprog: cannot take the figures: {error}")
        return 1
    for name, (value, cell) in values.items():
        print(f"{name} = {value:.6g}")
        print(f"# {name} set by {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
