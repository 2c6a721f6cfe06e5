"""Read access of the sram array at tt by hand, against the pattern run on the extracted array.

The bit line is a capacitance discharged by the cell's read current, so once the word line is up it
falls at I_read / C_BL. The access time is the sense enable's delay, which the
run gives, plus five stage delays from there to Q, each C x vdd / (2 I) with the
currents of one device at tt and the gate and junction capacitances of the kit's model cards.

Usage: python study/access_hand.py [RUN_FOLDER]   (default: the tt pattern run of signoff)"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from blocks import sram, sram6t, sram_column, sram_row  # noqa: E402
from calm import pattern as sequence  # noqa: E402
from calm import tech  # noqa: E402
from calm.checks import pattern  # noqa: E402

RUN = Path("build/signoff/sram/spec/pattern/tt")
MODELS = tech.kit_root() / "libs.tech" / "ngspice"
VDD = 1.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOAD_FF = 10

# Model card values of sg13_lv at tt, per um of width and per um2 (fF), from sg13g2_moslv_parm.lib:
# toxo 2.24 nm (nMOS) and 1.97 nm (pMOS), lov 29.4 nm, cjorbot 0.976 fF/um2, cjorsti 0.0253 fF/um.
# Junctions are taken at zero bias, which is high by about a third at vdd.
COX = {"nmos": 3.9 * 8.854e-3 / 2.2404e-3, "pmos": 3.9 * 8.854e-3 / 1.9704e-3}
OVERLAP_UM = 0.0294
JUNCTION_AREA = 0.976
JUNCTION_EDGE = 0.0253
DIFFUSION_UM = 0.34


class StudyError(RuntimeError):
    pass


def gate_ff(row: dict) -> float:
    """Gate capacitance of one device in strong inversion, with both overlaps."""
    cox = COX[row["kind"]]
    return cox * row["w"] * (row["l"] + 2 * OVERLAP_UM)


def drain_ff(row: dict) -> float:
    """One diffusion's junction and the gate overlap on it."""
    area = row["w"] * DIFFUSION_UM
    edge = 2 * (row["w"] + DIFFUSION_UM)
    return JUNCTION_AREA * area + JUNCTION_EDGE * edge + COX[row["kind"]] * row["w"] * OVERLAP_UM


def wire_ff(netlist: str, net: str) -> float:
    """Sum of the extracted capacitors on one net, in fF."""
    total, found = 0.0, False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and net in words[1:3]:
            if not re.fullmatch(NUMBER, words[3]):
                raise StudyError(f"capacitor line not understood: {line.strip()}")
            total += float(words[3]) * 1e15
            found = True
    if not found:
        raise StudyError(f"no extracted capacitor on {net}")
    return total


def bit_line_ff(netlist: str) -> dict:
    """C_BL of column 0 by parts: wiring, eight access drains, precharge, equaliser, write driver and the
    sense amplifier's input gate."""
    column = sram_column.DEVICES
    parts = {
        "wiring (extracted)": wire_ff(netlist, "bl0"),
        "access drains": 8 * drain_ff(sram6t.DEVICES["ax_l"]),
        "precharge and equaliser": drain_ff(column["mpre_l"]) + drain_ff(column["meq"]),
        "write driver": drain_ff(column["mwbl_en"]),
        "sense input gate": gate_ff(column["msa_in_l"]),
    }
    parts["total"] = sum(parts.values())
    return parts


def ngspice(deck: str) -> dict:
    with tempfile.TemporaryDirectory(prefix="calm-access-") as folder:
        path = Path(folder) / "hand.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text((MODELS / ".spiceinit").read_text())
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                                timeout=120, env=os.environ | {"PDK": tech.KIT})
    values = dict(re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", result.stdout))
    if result.returncode or not values:
        raise StudyError(f"ngspice failed: {result.stderr[-400:]}")
    return {name: float(value) for name, value in values.items()}


def currents() -> dict:
    """Read current of one cell (Q low, WL, BL and BLB at vdd) and the saturation current of a 1 um
    nMOS and pMOS, at tt."""
    cell = "\n".join(f"x{name} {row['d']} {row['g']} {row['s']} {row['b']} sg13_lv_{row['kind']} "
                     f"w={row['w']}u l={row['l']}u" for name, row in sram6t.DEVICES.items())
    deck = f"""* read current and device currents at tt
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.temp 27
vdd vdd 0 {VDD}
vss vss 0 0
vwl wl 0 {VDD}
vbl bl 0 {VDD}
vblb blb 0 {VDD}
{cell}
.nodeset v(q)=0 v(qb)={VDD}
vn dn 0 {VDD}
xn dn vdd 0 0 sg13_lv_nmos w=1u l=0.13u
vp dp 0 0
xp dp 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
.control
op
let read_ua = -i(vbl) * 1e6
let nmos_ua = -i(vn) * 1e6
let pmos_ua = i(vp) * 1e6
print read_ua nmos_ua pmos_ua
.endc
.end
"""
    values = ngspice(deck)
    for name in ("read_ua", "nmos_ua", "pmos_ua"):
        if values.get(name, 0) <= 0:
            raise StudyError(f"no positive {name} from the operating point")
    return values


def stage_ps(load_ff: float, width: float, current_per_um: float) -> float:
    return load_ff * 1e-15 * VDD / (2 * width * current_per_um * 1e-6) * 1e12


def sense_to_q_ps(current: dict, netlist: str) -> dict:
    """Five stages from the sense enable at vdd/2 to Q, each C x vdd / (2 I): the rest of the sense
    enable's own rise over every column, the sense amplifier, the two gates of the latch and the
    output buffer."""
    column = sram_column.DEVICES
    n, p = current["nmos_ua"], current["pmos_ua"]
    enable = (sram.COLUMNS * (gate_ff(column["msa_tail"]) + gate_ff(column["msa_pre_l"]) + gate_ff(column["msa_pre_r"]))
              + wire_ff(netlist, "sae"))
    sa = (gate_ff(column["msa_n_r"]) + gate_ff(column["msa_p_r"]) + gate_ff(column["mla_n1"])
          + gate_ff(column["mla_p1"]) + drain_ff(column["msa_pre_l"]) + drain_ff(column["msa_p_l"])
          + drain_ff(column["msa_n_l"]))
    la = gate_ff(column["mlb_n2"]) + gate_ff(column["mlb_p2"]) + 2 * drain_ff(column["mla_p1"]) + drain_ff(column["mla_n1"])
    lb = (gate_ff(column["mq_n"]) + gate_ff(column["mq_p"]) + gate_ff(column["mla_n2"]) + gate_ff(column["mla_p2"])
          + 2 * drain_ff(column["mlb_p1"]) + drain_ff(column["mlb_n1"]))
    q = LOAD_FF + drain_ff(column["mq_n"]) + drain_ff(column["mq_p"])
    # sa falls through the cross nMOS, input and tail in series; lb falls through two nMOS in series
    series_sa = 1 / (1 / column["msa_n_l"]["w"] + 1 / column["msa_in_l"]["w"] + 1 / column["msa_tail"]["w"])
    return {
        "sense enable": stage_ps(enable, sram_row.control_devices()["msae_p"]["w"], p),
        "sense amplifier": stage_ps(sa, series_sa, n),
        "latch, la rises": stage_ps(la, column["mla_p1"]["w"], p),
        "latch, lb falls": stage_ps(lb, column["mlb_n1"]["w"] / 2, n),
        "output, q rises": stage_ps(q, column["mq_p"]["w"], p),
    }


def from_run(folder: Path) -> dict:
    """Sense delay, word-line rise and the steepest fall of the discharging bit line of column 0 in the
    reads of address 0, whose word line the bench writes out."""
    waves = pattern.read_waves(folder / pattern.FILE)
    time = waves["time"]
    cycles = sequence.cycles()
    rises = pattern.edges(waves, VDD, len(cycles))
    delays, splits = [], []
    for (op, address, word), start in zip(cycles, rises):
        if op != "read" or address != 0:
            continue
        window = (time >= start) & (time <= start + 5e-9)
        line = pattern.crossings(time[window], waves["v(xdut.wl0)"][window], VDD / 2, rising=True)
        sense = pattern.crossings(time[window], waves["v(xdut.sae)"][window], VDD / 2, rising=True)
        if not (len(line) and len(sense)):
            raise StudyError(f"read of address {address}: no word line or sense enable")
        falling = waves["v(xdut.blb0)" if word & 1 else "v(xdut.bl0)"]
        before = window & (time <= sense[0])
        slope = -np.diff(falling[before]) / np.diff(time[before])
        delays.append(((sense[0] - start) * 1e12, (line[0] - start) * 1e12))
        splits.append(float(slope.max()) * 1e-12 * 1e3)
    sense, line = np.mean(delays, axis=0)
    return {"sense_ps": sense, "word_line_ps": line, "slope_mv_ps": float(np.mean(splits)),
            "access_ns": pattern.judge(waves, VDD, cycles)["access_ns"]}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else RUN
    try:
        netlist = (folder / "cells.spice").read_text()
        capacitance = bit_line_ff(netlist)
        current = currents()
        stages = sense_to_q_ps(current, netlist)
        run = from_run(folder)
    except (OSError, StudyError, pattern.PatternError, subprocess.TimeoutExpired) as error:
        print(f"access_hand: {error}")
        return 1
    slope_hand = current["read_ua"] * 1e-6 / (capacitance["total"] * 1e-15) * 1e-12 * 1e3
    access_hand = (run["sense_ps"] + sum(stages.values())) / 1e3
    print("| part of C_BL | fF |\n|---|---|")
    for name, value in capacitance.items():
        print(f"| {name} | {value:.2f} |")
    print(f"\nread current {current['read_ua']:.1f} uA; 1 um nMOS {current['nmos_ua']:.0f} uA, "
          f"1 um pMOS {current['pmos_ua']:.0f} uA\n")
    print("| figure | by hand | from the run | ratio |\n|---|---|---|---|")
    print(f"| fall of the bit line (mV/ps) | {slope_hand:.2f} | {run['slope_mv_ps']:.2f} | "
          f"{slope_hand / run['slope_mv_ps']:.2f} |")
    print(f"| access time (ns) | {access_hand:.3f} | {run['access_ns']:.3f} | {access_hand / run['access_ns']:.2f} |")
    print(f"\nsense enable {run['sense_ps']:.0f} ps and word line {run['word_line_ps']:.0f} ps after CLK; "
          + ", ".join(f"{name} {value:.0f} ps" for name, value in stages.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
