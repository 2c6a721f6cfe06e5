"""Spread of the figures of a long Monte Carlo run, from the run folders that signoff sim leaves:

    signoff sim signoff/fgtrim-study.toml program --corner tt --samples 100
    python study/montecarlo.py build/signoff/fgtrim-study.sim.program/spec/program converge_mv time_ms ...
"""

import re
import statistics
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def samples(folder: Path) -> dict:
    found = {}
    for run in sorted(folder.glob("tt_sample_*")):
        text = "".join((run / log).read_text(errors="replace") for log in ("run.log", "post.log") if (run / log).exists())
        found[run.name] = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text)}
    return found


def main(folder: Path, names: list) -> None:
    runs = samples(folder)
    print(f"{len(runs)} samples in {folder}")
    print("| figure | samples with a value | mean | sigma | least | greatest |")
    print("|---|---|---|---|---|---|")
    for name in names:
        values = [figures[name] for figures in runs.values() if name in figures]
        if len(values) < 2:
            print(f"| {name} | {len(values)} | | | | |")
            continue
        print(f"| {name} | {len(values)} | {statistics.mean(values):.4g} | {statistics.stdev(values):.3g} "
              f"| {min(values):.4g} | {max(values):.4g} |")


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2:])
