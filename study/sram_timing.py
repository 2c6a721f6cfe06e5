"""Timing plot of one write and one read of the sram array, from a pattern run.

Usage: python study/sram_timing.py RUN_FOLDER OUT.png   (needs matplotlib, the plot extra)"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm import pattern as sequence  # noqa: E402
from calm.checks import pattern  # noqa: E402

VDD = 1.2
# The write of address 0 and the read of address 0 that follows it, on column 0
WRITE = next(n for n, (op, address, _) in enumerate(sequence.cycles()) if op == "write" and address == 0)
READ = next(n for n, (op, address, _) in enumerate(sequence.cycles()) if op == "read" and n > WRITE and address == 0)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.splitlines()[-1])
        return 2
    waves = pattern.read_waves(Path(argv[0]) / pattern.FILE)
    time = waves["time"] * 1e9
    figure, axes = plt.subplots(4, 2, sharex="col", figsize=(10, 7))
    for side, cycle in enumerate((WRITE, READ)):
        start = sequence.rise(cycle)
        window = (time >= start - 1) & (time <= start + 6)
        t = time[window] - start
        panels = [
            (["v(clk)", "v(xdut.wl0)"], ["CLK", "WL0"]),
            (["v(xdut.bl0)", "v(xdut.blb0)"], ["BL0", "BLB0"]),
            (["v(xdut.sae)"], ["SAE"]),
            (["v(q0)"], ["Q0"]),
        ]
        for axis, (names, labels) in zip(axes[:, side], panels):
            for name, label in zip(names, labels):
                axis.plot(t, waves[name][window], label=label)
            axis.set_ylim(-0.1, VDD + 0.15)
            axis.legend(loc="right", fontsize=8)
            axis.grid(alpha=0.3)
        axes[0, side].set_title(f"{'write' if side == 0 else 'read'} of address 0, cycle {cycle}")
        axes[-1, side].set_xlabel("time after the rising CLK edge (ns)")
    for axis in axes[:, 0]:
        axis.set_ylabel("V")
    figure.tight_layout()
    figure.savefig(argv[1], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
