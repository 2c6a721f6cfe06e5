"""Static noise margin of the sram6t schematic two ways at tt: the butterfly of calm.checks.snm, and the
largest DC noise in series with both inverter inputs that the cell survives.

Usage: python study/snm_noise.py   (runs ngspice in a temporary folder; prints a table)"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from blocks import sram6t  # noqa: E402
from calm import tech  # noqa: E402
from calm.checks import snm  # noqa: E402

MODELS = tech.kit_root() / "libs.tech" / "ngspice"

VDD = 1.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class StudyError(RuntimeError):
    pass


def devices(gates: dict) -> str:
    """The cell's devices from its table, with the inverter gates moved to the nets in gates."""
    lines = []
    for name, row in sram6t.DEVICES.items():
        gate = gates.get(row["g"], row["g"])
        lines.append(f"x{name} {row['d']} {gate} {row['s']} {row['b']} {MODEL[row['kind']]} "
                     f"w={row['w']}u l={row['l']}u")
    return "\n".join(lines)


def deck(word_line: float) -> str:
    """Butterfly sweeps and the noise sweeps of one cell, in one deck."""
    # Noise in the sense that pushes Q low: the left inverter sees QB + vn, the right one Q - vn
    cell = devices({"qb": "qbn", "q": "qn"})
    return f"""* sram6t static noise margin, two ways
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-15
.param rq = 1e18
.param rqb = 1e18
.param qinit = {VDD}
vdd vdd 0 {VDD}
vss vss 0 0
vwl wl 0 {word_line}
vbl bl 0 {VDD}
vblb blb 0 {VDD}
vnoise noise 0 0
enoise1 qbn qb noise 0 1
enoise2 q qn noise 0 1
vq forceq 0 0
rq forceq q {{rq}}
vqb forceqb 0 0
rqb forceqb qb {{rqb}}
.nodeset v(q)={{qinit}} v(qb)={{{VDD} - qinit}}
{cell}
.control
set wr_vecnames=0
alterparam rq = 1m
reset
dc vq 0 {VDD} 1m
wrdata butterfly_q.txt v(qb)
alterparam rq = 1e18
alterparam rqb = 1m
reset
dc vqb 0 {VDD} 1m
wrdata butterfly_qb.txt v(q)
alterparam rqb = 1e18
reset
dc vnoise 0 0.6 0.5m
wrdata noise_high.txt v(q)
.endc
.end
"""


def noise_margin(path: Path, falling: bool) -> float:
    """The noise at which the stored node crosses vdd/2."""
    rows = snm.read_sweep(path)
    for (noise_a, node_a), (noise_b, node_b) in zip(rows[:-1], rows[1:]):
        crossed = node_a >= VDD / 2 > node_b if falling else node_a <= VDD / 2 < node_b
        if crossed:
            return float(noise_a + (noise_b - noise_a) * (VDD / 2 - node_a) / (node_b - node_a))
    raise StudyError(f"{path.name}: the cell never flips")


def main() -> int:
    print("| condition | butterfly SNM, smaller lobe (mV) | butterfly lobe with Q high (mV) | series noise that flips Q high (mV) |")
    print("|---|---|---|---|")
    for condition, word_line in (("read", VDD), ("hold", 0.0)):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder)
            (run / ".spiceinit").write_text((MODELS / ".spiceinit").read_text())
            (run / "snm.sp").write_text(deck(word_line))
            environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
            done = subprocess.run(["ngspice", "-b", "snm.sp"], cwd=run, capture_output=True, text=True,
                                  env=environment, timeout=600)
            if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
                raise StudyError(f"ngspice failed on the {condition} deck")
            forward = snm.read_sweep(run / "butterfly_q.txt")
            backward = snm.read_sweep(run / "butterfly_qb.txt")
            low, high = snm.lobes(forward, backward, VDD)
            noise = noise_margin(run / "noise_high.txt", falling=True)
        print(f"| {condition} | {1000 * min(low, high):.1f} | {1000 * high:.1f} | {1000 * noise:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
