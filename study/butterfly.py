"""Butterfly plots of doc/sram.md from the margins runs at tt and fs_hot:

    signoff sim signoff/sram.toml margins --samples 0
    python study/butterfly.py build/signoff/sram.sim.margins/spec/margins doc/img
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import snm  # noqa: E402

VDD = {"tt": 1.2, "fs_hot": 1.08}


def main(runs: Path, out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    for corner, vdd in VDD.items():
        figure, axes = plt.subplots(1, 2, figsize=(8.0, 4.0), dpi=100)
        for axis, condition in zip(axes, ("read", "hold")):
            forward = snm.read_sweep(runs / corner / f"{condition}_q.txt")
            backward = snm.read_sweep(runs / corner / f"{condition}_qb.txt")
            low, high = snm.lobes(forward, backward, vdd)
            axis.plot(forward[:, 0], forward[:, 1], label="QB against forced Q")
            axis.plot(backward[:, 1], backward[:, 0], label="Q against forced QB")
            axis.set_title(f"{condition}, {corner}: lobes {1000 * low:.0f} and {1000 * high:.0f} mV")
            axis.set_xlabel("Q (V)")
            axis.set_ylabel("QB (V)")
            axis.set_aspect("equal")
            axis.grid(alpha=0.3)
            axis.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(out / f"butterfly_{corner}.png")


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
