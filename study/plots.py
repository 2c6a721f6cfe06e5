"""Plots of doc/fgtrim.md from a programming run at tt, such as that of the signoff run:

    python study/plots.py build/signoff/fgtrim/spec/program/tt doc/img
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import programming  # noqa: E402


def main(run: Path, out: Path) -> None:
    rows = programming.parse((run / "run.log").read_text(errors="replace"))
    out.mkdir(parents=True, exist_ok=True)

    # programming transient
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for row in rows:
        data = numpy.loadtxt(run / f"vcg_{row['target']:.1f}")
        after = data[:, 0] - row["start"]
        shown = (after > -0.3e-3) & (after < 4e-3)
        axis.plot(after[shown] * 1e3, data[shown, 1], label=f"VTARG {row['target']:.1f} V")
    axis.set_xlabel("time after the end of START (ms)")
    axis.set_ylabel("VCG (V)")
    axis.set_title("Programming five targets from the erased state, tt, extracted")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "program_tt.png")

    # target to run-mode read-back, and the residual after a two-point calibration
    targets = numpy.array([row["target"] for row in rows])
    reads = numpy.array([row["readback"] for row in rows])
    slope = (reads[-1] - reads[0]) / (targets[-1] - targets[0])
    residual = (reads - (reads[0] + slope * (targets - targets[0]))) * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    upper.plot(targets, reads, "o-")
    upper.set_ylabel("run-mode VCG (V)")
    upper.set_title("VTARG to run-mode read-back, tt, extracted")
    upper.grid(alpha=0.3)
    lower.plot(targets, residual, "o-")
    lower.axhline(2.0, color="gray", linestyle="--")
    lower.axhline(-2.0, color="gray", linestyle="--")
    lower.set_xlabel("VTARG (V)")
    lower.set_ylabel("calibrated residual (mV)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer_tt.png")


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
