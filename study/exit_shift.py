"""Exit shift of the programming bench against the injection model integrated by hand.

Usage: python study/exit_shift.py RUN_FOLDER   (a folder of benches/program.sp: run.log and vcg_*)"""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm.checks import programming  # noqa: E402

# The locked injection constants
IREF, ISREF, VREF, ALPHA, VINJ = 50e-12, 1e-6, 4.2, 0.9, 0.2
EXIT = 5e-3


def injection(source, vsd):
    """Iinj of the locked fit, without the model's 1 pA floor."""
    return IREF * (numpy.abs(source) / ISREF) ** ALPHA * numpy.exp((vsd - VREF) / VINJ)


def integrate(time, source, vs, vd, start, stop):
    """Charge of the fit over [start, stop] from the sampled source current, VS and VD (trapezoids)."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"no samples between {start:g} s and {stop:g} s")
    current = injection(source[inside], vs[inside] - vd[inside])
    return float(numpy.trapezoid(current, time[inside]))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[-1])
        return 2
    folder = Path(argv[0])
    rows = programming.parse((folder / "run.log").read_text(errors="replace"))
    ccg = programming.plateau_ccg(rows[-1])
    print("target  bench exit (C)  by hand (C)  ratio  bench (mV)  by hand (mV)")
    for row in rows:
        # wrdata columns: time and value pairs of v(vcg), Is, v(vs), v(vd), iinj and v(fg)
        data = numpy.loadtxt(folder / f"vcg_{row['target']:.1f}")
        time, source, vs, vd = data[:, 0], data[:, 3], data[:, 5], data[:, 7]
        window = row["start"] + row["window"]
        hand = integrate(time, source, vs, vd, window, window + EXIT)
        ratio = hand / row["exit"] if row["exit"] else math.inf
        print(f"{row['target']:6.1f}  {row['exit']:14.4g}  {hand:11.4g}  {ratio:5.2f}  "
              f"{1000 * row['exit'] / ccg:10.4f}  {1000 * hand / ccg:12.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
