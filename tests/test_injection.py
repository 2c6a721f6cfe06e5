import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import tomllib

import pytest

from calm import tech

ROOT = Path(__file__).parents[1]
MODEL = ROOT / "models" / "fg_injection.spice"
# the locked injection constants, the same at every corner
LOCKED = tomllib.loads((ROOT / "signoff" / "fgtrim.limits.toml").read_text())["corner"][0]["params"]
IREF, ISREF, VREF, ALPHA, VINJ = (LOCKED[name] for name in ("inj_iref", "inj_isref", "inj_vref", "inj_alpha", "inj_vinj"))
VD = 1.0


def hand(source_current, vsd):
    return IREF * (source_current / ISREF) ** ALPHA * math.exp((vsd - VREF) / VINJ)


def simulate(tmp_path, sources, analysis):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""Injection model of fgcell
.include "{MODEL}"
.options reltol=1e-5 abstol=1e-18 vntol=1e-7
vline line 0 {VD}
xinj fg s d line fginj
vmeas fghold fg 0
{sources}
.control
set numdgt=12
{analysis}
quit
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"\berror\b|\bnan\b", run.stdout + run.stderr, re.IGNORECASE), run.stdout + run.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    return {key: float(value) for key, value in values.items()}


def point(tmp_path, source_current, vsd, lets="let inj = i(vmeas)\nprint inj"):
    sources = f"is 0 d {source_current}\nvs s 0 {VD + vsd}\nvfg fghold 0 2.0"
    return simulate(tmp_path, sources, f"op\n{lets}")


# DC points
# pytest.approx also allows abs=1e-12 by default, more than the pA results, so each check sets abs=0.
@pytest.mark.parametrize("source_current, vsd", [(1e-6, 4.2), (3e-6, 4.0), (1e-9, 4.5)])
def test_matches_hand_calculation(tmp_path, source_current, vsd):
    measured = point(tmp_path, source_current, vsd)["inj"]
    expected = hand(source_current, vsd)
    tolerance = 0.001 if source_current < 1e-8 else 0.01
    assert measured == pytest.approx(expected, rel=tolerance, abs=0)


def test_reference_point_catches_wrong_beta(tmp_path):
    measured = point(tmp_path, 1e-6, VREF)["inj"]
    assert measured == pytest.approx(50e-12, rel=0.01, abs=0)
    assert measured != pytest.approx(2.1 * 50e-12, rel=0.10, abs=0)


def test_current_leaves_fg_into_drain_line(tmp_path):
    values = point(tmp_path, 1e-6, VREF, "let inj = i(vmeas)\nlet line = i(vline) - 1e-6\nprint inj line")
    assert values["inj"] > 0
    assert values["line"] == pytest.approx(values["inj"], rel=0.01, abs=0)


def test_zero_current_is_tiny_and_finite(tmp_path):
    # the 1 pA floor leaves 2e-16 A at the reference Vsd, 5e-5 mV on 150 fF over a 40 ms window
    measured = point(tmp_path, 0, VREF)["inj"]
    assert math.isfinite(measured) and 0 <= measured < 1e-15


# FG capacitor in transient
def test_fg_capacitor_discharges_then_holds(tmp_path):
    sources = (f"is 0 d pwl(0 1e-6 1m 1e-6 1.001m 0)\nvs s 0 {VD + VREF}\n"
               "cfg fghold 0 1p ic=2.0")
    analysis = ("tran 1u 2m uic\nlet start = v(fghold)[0]\n"
                "meas tran off find v(fghold) at=1.001m\nmeas tran end find v(fghold) at=2m\n"
                "let drop = start - off\nlet hold = off - end\nprint drop hold")
    values = simulate(tmp_path, sources, analysis)
    assert values["drop"] == pytest.approx(50e-12 * 1e-3 / 1e-12, rel=0.02, abs=0)
    assert abs(values["hold"]) < 1e-6


# Replica of mfg, as the array benches use it, against the cut drain of a real one, with the drain
# line at 0 V as in programming
def replica_deck(vfg: float, vsd: float) -> str:
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    return f"""Injection through the replica against the cut drain
.lib {models}/cornerMOShv.lib mos_tt
.include "{MODEL}"
.options reltol=1e-6 abstol=1e-18 vntol=1e-9
vline line 0 0
vs s 0 {vsd}
vw w 0 4.8
vfg fghold 0 {vfg}
vcut fg fghold 0
vrep fgrep fghold 0
xmfg d fg s w sg13_hv_pmos w=0.5u l=2u ng=1 m=1
xinj fg s d line fginj
xreplica fgrep s line w fginj_replica
.control
set numdgt=12
op
let source = i(v.xinj.vsense)
let cut = -i(vcut)
let replica = -i(vrep)
print source cut replica
quit
.endc
.end
"""


@pytest.mark.parametrize("vfg, vsd", [(2.45, 4.2), (2.3, 4.0), (2.0, 3.6)])
def test_replica_matches_the_cut_drain(tmp_path, vfg, vsd):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / ".spiceinit").write_text((tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
                                         + "\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(replica_deck(vfg, vsd))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.MULTILINE)}
    # a source current in the programming range, and the same injected current both ways
    assert 1e-8 < values["source"] < 1e-5
    assert values["cut"] > 0
    assert values["replica"] == pytest.approx(values["cut"], rel=0.01, abs=0)
    assert values["replica"] != pytest.approx(2 * values["cut"], rel=0.25, abs=0)
