"""Run-mode supply rejection of fgtrim by hand, path by path, against the run bench.

Usage: python study/supply_hand.py RUN_FOLDER   (a copy of a run folder of signoff sim: run.sp, cells.spice, run.log)"""

import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from calm import tech  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOW, HIGH = 3.0, 3.6
PATHS = ("vs", "vcg", "rest")
SPICEINIT = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"

# the kit's cap_cmim without its 55 mOhm series resistor
BARE_MIM = """.subckt cap_cmim_bare plus minus l=7u w=7u
c1 plus minus cmim_core l={l*1e6} w={w*1e6} scale=1
.ends cap_cmim_bare
"""


class Failure(Exception):
    pass


def spice_number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(rf"({NUMBER})([fpnumk]?)", text.strip().lower())
    if not match:
        raise Failure(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_cells(text: str) -> dict:
    """Devices of the extracted fgtrim by what they connect, and the wiring capacitance on FG."""
    mos, found, wiring = {}, {}, {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0] in "Xx" and tokens[5].startswith("sg13_hv_"):
            mos[tokens[0].lower()] = (tokens[1:5], tokens[5])
        elif len(tokens) >= 4 and tokens[0][0] in "Xx" and "cap_cmim" in tokens and "fg" in tokens[1:3]:
            if "ccg" in found:
                raise Failure(f"two cap_cmim on fg: {found['ccg']} and {tokens[0].lower()}")
            found["ccg"] = tokens[0].lower()
        elif len(tokens) == 4 and tokens[0].lower().startswith("cw") and "fg" in tokens[1:3]:
            other = tokens[2] if tokens[1] == "fg" else tokens[1]
            wiring[other] = wiring.get(other, 0.0) + spice_number(tokens[3])

    def one(role, test):
        names = [name for name, (nodes, model) in mos.items() if test(*nodes, model)]
        if len(names) != 1:
            raise Failure(f"{role}: expected one device, found {names}")
        found[role] = names[0]

    one("mfg", lambda d, g, s, b, m: g == "fg" and s == "vs" and m.endswith("pmos"))
    one("mtun", lambda d, g, s, b, m: g == "fg" and s != "vs")
    one("m1", lambda d, g, s, b, m: d == "vcg" and g == "vs" and m.endswith("pmos"))
    one("mi1", lambda d, g, s, b, m: d == "vs" and g == "vb1" and m.endswith("pmos"))
    one("mi2", lambda d, g, s, b, m: d == "vcg" and g == "iref" and s == "vss" and m.endswith("nmos"))
    if "ccg" not in found:
        raise Failure("no cap_cmim on fg")

    paths = {path: [] for path in PATHS}
    for name, ((d, g, s, b), model) in mos.items():
        if "vdd" not in (d, g, s, b):
            continue
        path = "vs" if "vs" in (d, s) else "vcg" if "vcg" in (d, s) else "rest"
        paths[path].append(name)
    if not paths["vs"] or not paths["vcg"]:
        raise Failure(f"no VDD-side device on vs or vcg: {paths}")
    return {"mos": mos, "roles": found, "wiring": wiring, "paths": paths}


def rewire(text: str, cells: dict, split: bool, bare: bool) -> str:
    """cells.spice with the VDD-side paths on supply ports of their own (split) and the MIM without R (bare)."""
    owner = {name: path for path, names in cells["paths"].items() for name in names} if split else {}
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        name = tokens[0].lower() if tokens else ""
        if split and line.lower().startswith(".subckt fgtrim "):
            line += " " + " ".join(f"supply_{path}" for path in PATHS)
        elif name in owner:
            path = owner[name]
            nodes = tokens[1:5]
            if path == "vs":
                # m3 gates sit at VDD through moff, so the gate goes with the path
                nodes = [node if node == "vs" else f"supply_{path}" for node in nodes]
            else:
                nodes = [f"supply_{path}" if node == "vdd" else node for node in nodes]
            line = " ".join([tokens[0], *nodes, *tokens[5:]])
        elif bare and name == cells["roles"]["ccg"]:
            line = line.replace("cap_cmim", "cap_cmim_bare")
        lines.append(line)
    return (BARE_MIM if bare else "") + "\n".join(lines) + "\n"


def split_deck(deck: str):
    head, rest = deck.split(".control", 1)
    control, tail = rest.split(".endc", 1)
    return head, control, tail


def supply_line(deck: str) -> str:
    match = re.search(r"(?im)^vdd\s+vdd\s+0\s+pwl\((.*)\)\s*$", deck)
    if not match or not re.search(rf"(?<![\d.]){re.escape(str(HIGH))}(?![\d.])", match.group(1)):
        raise Failure("no VDD step in run.sp")
    return match.group(1)


def with_supplies(deck: str, stepping: set) -> str:
    """The bench deck for the rewired cells: stepping paths follow VDD, the others stay at the low level."""
    held = re.sub(rf"(?<![\d.]){re.escape(str(HIGH))}(?![\d.])", str(LOW), supply_line(deck))
    sources = []
    for path in PATHS:
        if path in stepping:
            sources.append(f"vsupply_{path} vdd supply_{path} 0")
        else:
            sources.append(f"vsupply_{path} supply_{path} 0 pwl({held})")
    ports = " ".join(f"supply_{path}" for path in PATHS)
    deck, count = re.subn(r"(?m)^(xdut .*?) fgtrim\s*$", rf"\1 {ports} fgtrim", deck)
    if count != 1:
        raise Failure("no xdut line in run.sp")
    return deck.replace("\nxdut ", "\n" + "\n".join(sources) + "\nxdut ", 1)


def traced(deck: str) -> str:
    head, control, tail = split_deck(deck)
    control += "set wr_singlescale\nwrdata trace.txt v(vcg) v(xdut.fg) v(xdut.vs)\n"
    return head + ".control" + control + ".endc" + tail


def operating_deck(deck: str, cells: dict):
    """Bisection as in the bench, then the preset op at VDD LOW and HIGH, with FG and VCG held."""
    head, control, tail = split_deck(deck)
    cut = control.rindex("alterparam fg_start = $&middle")
    roles, mos = cells["roles"], cells["mos"]

    def device(name):
        return f"@n.xdut.{name}.n{mos[name][1]}"

    lets = [f"let {role}_{item} = {device(roles[role])}[{item}]" for role, items in (
        ("mfg", ("ids", "gm", "gmb", "gds", "cgg", "cgs")), ("m1", ("ids", "gm", "gds")),
        ("mi1", ("ids", "gds")), ("mi2", ("ids", "gds")), ("mtun", ("cgg",))) for item in items]
    lets.append(f"let ccg_mim = @c.xdut.{roles['ccg']}.c1[capacitance]")
    for path in PATHS:
        lets.append(f"let {path}_total = i(vsupply_{path})")
        channel, junction = ["0"], ["0"]
        for name in cells["paths"][path]:
            (d, g, s, b), _ = mos[name]
            if "vdd" in (d, s):
                channel.append(f"{device(name)}[ids]")
            # PSP signs junction current from the well into the terminal as negative
            for node, current in ((d, "ijd"), (s, "ijs")):
                if node != "vdd":
                    junction.append(f"{device(name)}[{current}]")
        lets.append(f"let {path}_channel = {' + '.join(channel)}")
        lets.append(f"let {path}_junction = -({' + '.join(junction)})")
    for gate in sorted({mos[name][0][1] for name in cells["paths"]["vs"]}):
        lets.append(f"let gate_{gate} = v(xdut.{gate}) - v(vdd)")
    names = [line.split()[1] for line in lets]
    body = "\n".join(lets) + "\n" + "\n".join(f"print {name}" for name in names) + "\n"
    control = control[:cut] + "alterparam fg_start = $&middle\nset numdgt=10\n"
    for label, level in (("low", LOW), ("high", HIGH)):
        control += f"alterparam vdd = {level}\nreset\nop\necho \"level = {label}\"\n{body}"
    return head + ".control" + control + ".endc" + tail, names


def run(folder: Path, deck: str, files: dict) -> str:
    folder.mkdir()
    for name, content in files.items():
        (folder / name).write_text(content)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted", log):
        raise Failure(f"ngspice failed in {folder.name}:\n" + "\n".join(log.splitlines()[-15:]))
    return log


def figures(text: str) -> dict:
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text)}


def three_point(folder: Path, times) -> dict:
    """x(high) - mean(x(before), x(after)) of VCG, FG and VS, in uV, and the drift after - before."""
    data = numpy.loadtxt(folder / "trace.txt")
    before, high, after = times
    result = {}
    for column, node in ((1, "vcg"), (2, "fg"), (3, "vs")):
        at = numpy.interp([before, high, after], data[:, 0], data[:, column])
        result[node] = 1e6 * (at[1] - (at[0] + at[2]) / 2)
        result[node + "_drift"] = 1e6 * (at[2] - at[0])
    return result


def hand(point: dict, capacitance: dict, into_vs: float, into_vcg: float, body: bool = True) -> dict:
    """Loop moves of VS, FG and VCG for extra currents into vs and vcg, in uV."""
    vs = into_vcg / point["m1_gm"]
    follower = point["mfg_gm"] + point["mfg_gds"] + point["mi1_gds"] + (point["mfg_gmb"] if body else 0.0)
    fg = (follower * vs - into_vs) / point["mfg_gm"]
    vcg = (capacitance["total"] * fg - capacitance["source"] * vs) / capacitance["ccg"]
    return {"vs": 1e6 * vs, "fg": 1e6 * fg, "vcg": 1e6 * vcg}


def simulate(source: Path) -> dict:
    deck = (source / "run.sp").read_text()
    cells_text = (source / "cells.spice").read_text()
    printed = figures((source / "run.log").read_text(errors="replace")).get("supply_mv")
    if printed is None:
        raise Failure("no supply_mv in run.log")
    cells = parse_cells(cells_text)
    times = []
    for name in ("vcg_before", "vcg_high", "vcg_after"):
        match = re.search(rf"meas tran {name} find v\(vcg\) at=(\S+)", deck)
        if not match:
            raise Failure(f"no {name} in run.sp")
        times.append(spice_number(match.group(1)))

    # path runs on the bare MIM
    split = deck.replace(".include cells.spice", ".include split.spice")
    split_files = {"split.spice": rewire(cells_text, cells, split=True, bare=True)}
    operating, names = operating_deck(with_supplies(split, set(PATHS)), cells)
    jobs = {
        "bench": (traced(deck), {"cells.spice": cells_text}),
        "bare": (traced(deck.replace(".include cells.spice", ".include bare.spice")),
                 {"bare.spice": rewire(cells_text, cells, split=False, bare=True)}),
        "op": (operating,
               {"split.spice": rewire(cells_text, cells, split=True, bare=False)}),
    }
    for path in PATHS:
        jobs[path] = (traced(with_supplies(split, {path})), split_files)

    with tempfile.TemporaryDirectory(prefix="supply_hand_") as work:
        def start(name):
            deck_text, files = jobs[name]
            folder = Path(work) / name
            log = run(folder, deck_text, files)
            return name, log, None if name == "op" else three_point(folder, times)

        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            results = list(pool.map(start, jobs))

    logs = {name: log for name, log, _ in results}
    # operating points
    points = {}
    for section in logs["op"].split("level = ")[1:]:
        points[section.split()[0]] = figures(section)
    if set(points) != {"low", "high"} or any(name not in point for point in points.values() for name in names):
        raise Failure("could not read the operating points")
    for point in points.values():
        for name, value in point.items():
            if name.startswith("gate_") and abs(value) > 1e-3:
                raise Failure(f"{name} is {value:g} V off VDD: m3 is not held off")
    reruns = {name: figures(logs[name]).get("supply_mv") for name in jobs if name != "op"}
    if None in reruns.values():
        raise Failure(f"no supply_mv in {[name for name, value in reruns.items() if value is None]}")
    temperature = re.search(r"(?m)^\.temp\s+(\S+)", deck)
    return {
        "deck": deck, "cells": cells, "printed": printed, "reruns": reruns, "points": points,
        "traces": {name: trace for name, _, trace in results if trace},
        "thermal": 1.380649e-23 * (273.15 + float(temperature.group(1) if temperature else 27))
        / 1.602176634e-19,
    }


def report(source: Path, found: dict) -> None:
    low, high = found["points"]["low"], found["points"]["high"]
    cells, traces, reruns = found["cells"], found["traces"], found["reruns"]
    wiring = cells["wiring"]
    ccg = low["ccg_mim"] + wiring.get("vcg", 0.0)
    capacitance = {
        "ccg": ccg,
        "source": wiring.get("vs", 0.0) + low["mfg_cgs"],
        "total": low["ccg_mim"] + sum(wiring.values()) + low["mfg_cgg"] + low["mtun_cgg"],
    }

    print(source.resolve())
    print(found["deck"].splitlines()[0].lstrip("* "))
    print()
    print(f"operating point, FG and VCG held, VDD at {LOW} V")
    print(f"  I1 (mi1) {1e9 * low['mi1_ids']:.3f} nA, mfg {1e9 * low['mfg_ids']:.3f} nA, "
          f"I2 (mi2) {1e9 * low['mi2_ids']:.3f} nA, m1 {1e9 * low['m1_ids']:.3f} nA")
    for role in ("mfg", "m1"):
        slope = low[f"{role}_ids"] / low[f"{role}_gm"]
        print(f"  {role:3s} gm {1e9 * low[f'{role}_gm']:6.2f} nS, n*UT = I/gm {1e3 * slope:.1f} mV, "
              f"(I/gm)/UT {slope / found['thermal']:.2f} at UT {1e3 * found['thermal']:.1f} mV")
    print(f"  mfg gmb {1e9 * low['mfg_gmb']:.2f} nS, gmb/gm {low['mfg_gmb'] / low['mfg_gm']:.3f}; "
          f"gds mfg {1e12 * low['mfg_gds']:.1f} pS, mi1 {1e12 * low['mi1_gds']:.1f} pS")
    print(f"  Ccg {1e15 * ccg:.2f} fF (MIM {1e15 * low['ccg_mim']:.2f}), Ct {1e15 * capacitance['total']:.2f} fF, "
          f"C(fg, vs) {1e15 * capacitance['source']:.2f} fF, Ct/Ccg {capacitance['total'] / ccg:.4f}")
    print()
    print(f"leakage of each VDD-side path, pA         {LOW} V     {HIGH} V    change   channel  junction")
    change = {}
    for path in PATHS:
        step = {key: 1e12 * (high[f"{path}_{key}"] - low[f"{path}_{key}"]) for key in ("total", "channel", "junction")}
        change[path] = step["total"] * 1e-12
        names = cells["paths"][path]
        devices = ", ".join(names) if len(names) < 4 else f"{names[0]} and {len(names) - 1} more"
        split = f"{step['channel']:9.3f} {step['junction']:9.3f}" if path != "rest" else ""
        print(f"  {path:4s} {devices:30s} {1e12 * low[f'{path}_total']:9.3f} {1e12 * high[f'{path}_total']:9.3f} "
              f"{step['total']:9.3f} {split}")
    print()
    # loop moves
    hands = {
        "vs": hand(low, capacitance, change["vs"], 0.0),
        "vcg": hand(low, capacitance, 0.0, change["vcg"]),
    }
    hands["sum"] = {key: hands["vs"][key] + hands["vcg"][key] for key in ("vs", "fg", "vcg")}
    traces["sum"] = {key: sum(traces[path][key] for path in PATHS) for key in ("vs", "fg", "vcg")}
    labels = {
        "vs": "only the vs path steps", "vcg": "only the vcg path steps", "rest": "only the rest steps",
        "sum": "sum of the three", "bare": "all step, bare MIM", "bench": "all step, bench as is",
    }
    print(f"VDD {LOW} -> {HIGH} V, uV        hand VS    hand FG   hand VCG  |  sim VS     sim FG    sim VCG")
    for name, label in labels.items():
        left = hands.get(name)
        left = f"{left['vs']:9.2f}  {left['fg']:9.2f}  {left['vcg']:9.2f}" if left else " " * 31
        right = traces[name]
        print(f"  {label:25s} {left}  | {right['vs']:9.2f}  {right['fg']:9.2f}  {right['vcg']:9.2f}")
    simple = hand(low, capacitance, change["vs"], change["vcg"], body=False)["vcg"]
    print(f"  hand VCG without the body effect of mfg: {simple:.2f}")
    print()
    # FG charge check
    print(f"drift from before to after, both at {LOW} V, uV")
    for name in ("bench", "bare"):
        print(f"  {labels[name]:25s} VCG {traces[name]['vcg_drift']:8.2f}   FG {traces[name]['fg_drift']:8.2f}")
    print()
    predicted = abs(hands["sum"]["vcg"]) / 1e3
    print(f"supply_mv  run.log {found['printed']:.4g}  rerun {reruns['bench']:.4g}  "
          f"bare MIM {reruns['bare']:.4g}  hand {predicted:.4f}")
    ratios = [predicted / value if value else float("inf") for value in (found["printed"], reruns["bare"])]
    print(f"hand / bench {ratios[0]:.2f}   hand / bare MIM {ratios[1]:.2f}")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[-1])
        return 2
    source = Path(argv[0])
    try:
        found = simulate(source)
    except (Failure, OSError, ValueError, IndexError, subprocess.TimeoutExpired) as error:
        print(f"supply_hand: {error}", file=sys.stderr)
        return 1
    report(source, found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
