"""The eight VCG traces, VTARG and the drain line of one serial programming run.

Usage: python study/serial_plot.py RUN_FOLDER OUT.png   (needs matplotlib, the plot extra)"""

import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CELLS = [f"r{row}c{column}" for row in range(2) for column in range(4)]


def read(path: Path) -> dict:
    """Columns of the serial bench's wrdata file: time and value pairs, VCG of each cell, VTARG, VD."""
    data = numpy.loadtxt(path)
    names = [f"vcg_{cell}" for cell in CELLS] + ["vtarg", "vd"]
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path} does not hold the {len(names)} traces of the serial bench")
    return {"time": data[:, 0], **{name: data[:, 2 * n + 1] for n, name in enumerate(names)}}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.splitlines()[-1])
        return 2
    waves = read(Path(argv[0]) / "serial")
    time = waves["time"] * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(10, 6), height_ratios=(3, 1))
    for cell in CELLS:
        top.plot(time, waves[f"vcg_{cell}"], linewidth=0.8, label=cell)
    top.plot(time, waves["vtarg"], "k--", linewidth=0.8, label="VTARG")
    top.set_ylabel("VCG (V)")
    top.set_ylim(0, 5)
    top.legend(ncol=5, fontsize=7, loc="lower right")
    bottom.plot(time, waves["vd"], "k", linewidth=0.8)
    bottom.set_ylabel("VD (V)")
    bottom.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(argv[1], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
