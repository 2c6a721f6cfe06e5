"""The capacitive divider on a floating gate, by hand from an extracted netlist, held against the coupling bench.

Usage: python -m calm.checks.divider EXTRACTED.spice [cg_ratio drain_ratio]"""

import re
import sys
from pathlib import Path

from calm import tech

EPSILON_0 = 8.854e-12
# A bench ratio within this share of the hand value passes. The hand value counts the full gate
# capacitance of each device on FG, where a device in weak inversion has less, so cg_ratio runs a
# little above it and drain_ratio, which also couples through VS, a little off either way.
CG_TOLERANCE = 0.05
DRAIN_FACTOR = 1.5


class DividerError(RuntimeError):
    pass


def _models() -> Path:
    return tech.kit_root() / "libs.tech" / "ngspice" / "models"


def _library_param(path: Path, section: str, name: str) -> float:
    text = path.read_text()
    body = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl\b", text)
    found = body and re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+\d.eE*]+)", body[1])
    if not found:
        raise DividerError(f"{path.name} has no {name} in section {section}")
    return _number(found[1])


def _number(text: str) -> float:
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def gate_oxide(device: str, pre_layout: bool = False) -> tuple:
    """Gate capacitance per area (F/m2) and overlap length (m) of an hv MOS at the typical corner."""
    kind = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos"}[device]
    text = (_models() / "sg13g2_moshv_parm.lib").read_text()
    toxo = re.search(rf"toxo\s*=\s*'([\d.eE+-]+)\*sg13g2_hv_{kind}_toxo'", text)
    lov = toxo and re.search(r"\blov\s*=\s*'([\d.eE+-]+)\s*-\(\(1-pre_layout\)\*([\d.eE+-]+)", text[toxo.end():])
    if not toxo or not lov:
        raise DividerError(f"no toxo or lov found for {device}")
    scale = _library_param(_models() / "cornerMOShv.lib", "mos_tt", f"sg13g2_hv_{kind}_toxo")
    thickness = float(toxo[1]) * scale
    overlap = float(lov[1]) - (0.0 if pre_layout else float(lov[2]))
    return 3.9 * EPSILON_0 / thickness, overlap


def mim_capacitance(w_um: float, l_um: float) -> float:
    """A cap_cmim at the typical corner, area and perimeter, in F."""
    area = _library_param(_models() / "cornerCAP.lib", "cap_typ", "cap_carea")
    core = re.search(r"(?i)\.model\s+cmim_core\s+C\s*\(.*CJSW=([\d.eE+-]+)", (_models() / "capacitors_mod.lib").read_text())
    if not core:
        raise DividerError("the kit's cmim_core model has no CJSW")
    return area * w_um * l_um + float(core[1]) * 2 * (w_um + l_um) * 1e-6


def _value(text: str) -> float:
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not found:
        raise DividerError(f"unreadable value {text}")
    return float(found[1]) * units.get(found[2], 1.0)


def hand(netlist: str, net: str = "fg", control: str = "vcg", drain: str = "vd") -> dict:
    """Ccg/Ct and Cgd/Ct of a floating net, from the devices and wiring capacitances of an extracted netlist."""
    wiring, plates, gates, drain_overlap = {}, 0.0, 0.0, 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].lower().startswith("c") and len(words) >= 4:
            a, b = words[1], words[2]
            if net in (a, b):
                other = b if a == net else a
                wiring[other] = wiring.get(other, 0.0) + _value(words[3])
            continue
        if not words[0].lower().startswith("x"):
            raise DividerError(f"unexpected element: {line}")
        sizes = dict(re.findall(r"(\w+)=([-+\d.eE]+[fpnum]?)", line))
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model == "cap_cmim":
            if nodes[0] == net and nodes[1] == control:
                plates += mim_capacitance(_value(sizes["w"]) * 1e6, _value(sizes["l"]) * 1e6)
            elif net in nodes:
                raise DividerError(f"{words[0]} has {net} on a terminal other than its top plate over {control}")
        elif model.startswith("sg13_hv_") and len(nodes) == 4 and nodes[1] == net:
            per_area, overlap = gate_oxide(model)
            width, length = _value(sizes["w"]), _value(sizes["l"])
            gates += per_area * width * (length + 2 * overlap)
            if nodes[0] == drain:
                drain_overlap += per_area * width * overlap
    if plates == 0.0:
        raise DividerError(f"no capacitor from {net} to {control} in the netlist")
    total = plates + gates + sum(wiring.values())
    return {
        "ccg_ff": plates * 1e15,
        "ct_ff": total * 1e15,
        "cg_ratio": (plates + wiring.get(control, 0.0)) / total,
        "drain_ratio": (wiring.get(drain, 0.0) + drain_overlap) / total,
    }


def compare(bench: dict, calculated: dict) -> list:
    """Findings where a bench ratio lies away from the hand value by more than the tolerance."""
    findings = []
    for name in ("cg_ratio", "drain_ratio"):
        if name not in bench or name not in calculated:
            findings.append(f"{name}: no value to compare")
            continue
        measured, expected = bench[name], calculated[name]
        if name == "cg_ratio":
            good = abs(measured - expected) <= CG_TOLERANCE * expected
        else:
            good = expected > 0 and expected / DRAIN_FACTOR <= measured <= expected * DRAIN_FACTOR
        if not good:
            findings.append(f"{name}: bench {measured:.5g} against hand {expected:.5g}")
    return findings


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 3):
        print(__doc__.splitlines()[-1])
        return 2
    try:
        calculated = hand(Path(argv[0]).read_text())
        bench = {"cg_ratio": float(argv[1]), "drain_ratio": float(argv[2])} if len(argv) == 3 else {}
    except (OSError, ValueError, KeyError, DividerError) as error:
        print(f"divider: cannot check: {error}")
        return 1
    print(f"Ccg {calculated['ccg_ff']:.2f} fF, Ct {calculated['ct_ff']:.2f} fF")
    print(f"hand: cg_ratio {calculated['cg_ratio']:.5f}, drain_ratio {calculated['drain_ratio']:.6f}")
    if not bench:
        return 0
    findings = compare(bench, calculated)
    for line in findings:
        print(f"divider: {line}")
    print("divider: PASS" if not findings else f"divider: FAIL ({len(findings)} findings)")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
