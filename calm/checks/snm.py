"""Static noise margins and the write trip of the 6T bitcell, from the sweeps that benches/margins.sp writes.

Usage: python -m calm.checks.snm RUN_FOLDER VDD"""

import math
import re
import sys
from pathlib import Path

import numpy as np

# Each sweep is one file from ngspice wrdata of one vector: two numbers a line, the swept source and the node
FILES = {
    "read": ("read_q.txt", "read_qb.txt"),
    "hold": ("hold_q.txt", "hold_qb.txt"),
    "write": ("write_q.txt", "write_qb.txt"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# How far, as a share of vdd, a sweep may stop short of a rail or a node may overshoot one
SLACK = 0.01
# Solver noise, as a share of vdd: a transfer curve may rise by this much, and curves closer than this touch
NOISE = 1e-3


class MarginError(RuntimeError):
    pass


def read_sweep(path: Path) -> np.ndarray:
    """The rows of one wrdata file, as an array of (swept, node) in V."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MarginError(f"cannot read {Path(path).name}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MarginError(f"{Path(path).name} line {number} is not two numbers: {line.strip()}")
        rows.append([float(word) for word in words])
    if not rows:
        raise MarginError(f"{Path(path).name} is empty")
    return np.array(rows)


def _checked(points, vdd: float, name: str) -> np.ndarray:
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise MarginError(f"{name}: a sweep needs two columns and two rows at least")
    if not np.all(np.isfinite(points)):
        raise MarginError(f"{name}: the sweep holds a value that is not finite")
    node = points[:, 1]
    if node.min() < -SLACK * vdd or node.max() > (1 + SLACK) * vdd:
        raise MarginError(f"{name}: the node runs {node.min():.4g} to {node.max():.4g} V, outside the supply")
    return points


def _transfer(points, vdd: float, name: str) -> tuple:
    """The forced node rising from 0 to vdd, and the node read, which falls."""
    forced, read = _checked(points, vdd, name).T
    if forced[0] > forced[-1]:
        forced, read = forced[::-1], read[::-1]
    if np.any(np.diff(forced) <= 0):
        raise MarginError(f"{name}: the swept source does not move one way")
    if forced[0] > SLACK * vdd or forced[-1] < (1 - SLACK) * vdd:
        raise MarginError(f"{name}: the sweep runs {forced[0]:.4g} to {forced[-1]:.4g} V, not 0 to {vdd:g} V")
    falling = np.minimum.accumulate(read)
    rise = np.max(read - falling)
    if rise > NOISE * vdd:
        raise MarginError(f"{name}: the node read rises by {1000 * rise:.3g} mV as its input rises")
    return forced, falling


def lobes(forward, backward, vdd: float, names=("forward", "backward")) -> tuple:
    """Sides of the largest squares in the lobe where Q is low and in the one where Q is high, in V.

    forward holds (Q, QB) from the sweep that forces Q, backward (QB, Q) from the one that forces QB."""
    q, qb = _transfer(forward, vdd, names[0])
    mirror_qb, mirror_q = _transfer(backward, vdd, names[1])
    # Axes turned by 45 degrees, u rising along both curves
    first = ((q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2))
    second = ((mirror_q - mirror_qb)[::-1] / math.sqrt(2), (mirror_q + mirror_qb)[::-1] / math.sqrt(2))
    low, high = max(first[0][0], second[0][0]), min(first[0][-1], second[0][-1])
    # Every sample of both curves, so that no kink falls between grid points
    grid = np.union1d(first[0], second[0])
    grid = grid[(grid >= low) & (grid <= high)]
    label = f"{names[0]} and {names[1]}"
    if len(grid) < 2:
        raise MarginError(f"{label}: the curves share no span")
    separation = np.interp(grid, *first) - np.interp(grid, *second)
    sign = np.where(abs(separation) > NOISE * vdd, np.sign(separation), 0)
    # Runs of one sign, across points where the curves touch
    marked = np.flatnonzero(sign)
    runs = np.split(marked, np.flatnonzero(np.diff(sign[marked])) + 1) if len(marked) else []
    middles = [index for index in range(len(runs) - 1) if sign[runs[index][0]] > 0 > sign[runs[index + 1][0]]]
    if not middles:
        raise MarginError(f"{label}: the curves do not enclose two lobes, so the cell is not bistable")
    if len(middles) > 1:
        raise MarginError(f"{label}: the curves cross {len(runs) - 1} times, which no butterfly does")
    left, right = runs[middles[0]], runs[middles[0] + 1]
    return separation[left].max() / math.sqrt(2), -separation[right].min() / math.sqrt(2)


def write_trip(sweep, vdd: float, name: str = "sweep") -> float:
    """The bit-line voltage at which the stored node, high at the start, crosses vdd/2, in V.

    sweep holds (bit line, stored node), the bit line falling from vdd."""
    line, node = _checked(sweep, vdd, name).T
    if np.any(np.diff(line) >= 0):
        raise MarginError(f"{name}: the bit line does not fall all along the sweep")
    if abs(line[0] - vdd) > SLACK * vdd:
        raise MarginError(f"{name}: the bit line starts at {line[0]:.4g} V, not at {vdd:g} V")
    half = vdd / 2
    if node[0] <= half:
        raise MarginError(f"{name}: the stored node starts at {node[0]:.4g} V, not high")
    crossed = np.flatnonzero(node <= half)
    if not len(crossed):
        raise MarginError(f"{name}: the cell never flips with the bit line down to {line[-1]:.4g} V")
    after = crossed[0]
    share = (node[after - 1] - half) / (node[after - 1] - node[after])
    return line[after - 1] + share * (line[after] - line[after - 1])


def figures(folder: Path, vdd: float) -> dict:
    """read_snm_mv, hold_snm_mv and write_trip_mv from the six sweeps of one run, each the worse side."""
    sweeps = {name: read_sweep(Path(folder) / name) for pair in FILES.values() for name in pair}
    found = {}
    for case in ("read", "hold"):
        forward, backward = FILES[case]
        found[f"{case}_snm_mv"] = 1000 * min(lobes(sweeps[forward], sweeps[backward], vdd, (forward, backward)))
    found["write_trip_mv"] = 1000 * min(write_trip(sweeps[name], vdd, name) for name in FILES["write"])
    return found


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or not re.fullmatch(NUMBER, argv[1]) or float(argv[1]) <= 0:
        print(__doc__.splitlines()[-1])
        return 2
    try:
        values = figures(Path(argv[0]), float(argv[1]))
    except MarginError as error:
        print(f"snm: cannot take the margins: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
