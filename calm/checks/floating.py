"""Declared floating nets: each may touch only the terminals its rule lists, in the GDS and in the netlist.

Usage: python -m calm.checks.floating rules/floating.toml
           [--gds build/gds/{cell}.gds] [--netlist build/netlist/{cell}.spice]"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from calm import pcells, tech

TERMINAL = re.compile(r"^\w+(\.\w+)+$")

# Conductors joined by each cut. Activ is left out on purpose: a contact to Activ is reported, not followed.
CUTS = {
    "Cont": ["GatPoly", "Metal1"],
    "Vmim": ["MIM", "TopMetal1"],
    **{tech.VIAS[lower]: [lower, upper] for lower, upper in zip(tech.METALS, tech.METALS[1:])},
}


class RuleError(Exception):
    pass


def load_rules(path) -> list:
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no rule file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: {error}") from None
    nets = data.get("net")
    if set(data) != {"net"} or not isinstance(nets, list) or not nets:
        raise RuleError(f"{path}: expected one or more [[net]] tables and nothing else")
    for number, entry in enumerate(nets, 1):
        terminals = entry.get("terminals") if isinstance(entry, dict) else None
        if (not isinstance(entry, dict) or set(entry) != {"name", "cell", "terminals"}
                or not all(isinstance(entry[key], str) and entry[key] for key in ("name", "cell"))
                or not isinstance(terminals, list) or not terminals
                or not all(isinstance(t, str) and TERMINAL.match(t) for t in terminals)):
            raise RuleError(f"{path}: net {number} needs name, cell and terminals = [\"INSTANCE.TERMINAL\", ...]")
    return nets


# GDS

def _region(cell: kdb.Cell, name: str, trans: kdb.ICplxTrans | None = None) -> kdb.Region:
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    found = kdb.Region(cell.begin_shapes_rec(index)).merged()
    return found.transformed(trans) if trans else found


def _where(layout: kdb.Layout, box: kdb.Box) -> str:
    centre = box.center()
    return f"({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f}) um"


def trace(conductors: dict, layer: str, seed: kdb.Region) -> dict:
    """Every shape of each conductor joined to the seed, grown one cut at a time until nothing is added."""
    net = {name: kdb.Region() for name in conductors}
    net[layer] = seed
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for cut, (lower, upper) in CUTS.items():
            net[cut] = conductors[cut].interacting(net[lower] + net[upper] + net[cut])
            for side in (lower, upper):
                net[side] = conductors[side].interacting(net[side] + net[cut])
    return net


def check_gds(layout: kdb.Layout, cell_name: str, name: str, declared: list) -> list:
    top = layout.cell(cell_name)
    if top is None:
        return [f"no cell {cell_name} in the layout"]
    conductors = {layer: _region(top, layer) for layer in {"GatPoly", "MIM", *tech.METALS, *CUTS}}
    activ = _region(top, "Activ")
    findings = []

    # Labels
    seeds = []
    for metal in tech.METALS:
        index = layout.find_layer(*tech.layer(metal, "text"))
        for shape in top.shapes(index).each() if index is not None else []:
            if shape.is_text() and shape.text.string == name:
                spot = kdb.Region(shape.bbox().enlarged(1, 1))
                under = conductors[metal].interacting(spot)
                if under.is_empty():
                    findings.append(f"label {name} at {_where(layout, shape.bbox())} sits on no {metal}")
                else:
                    seeds.append((metal, under))
    if not seeds:
        return findings + [f"no label {name} on any metal in {cell_name}"]
    net = trace(conductors, *seeds[0])
    for metal, under in seeds[1:]:
        if not (under - net[metal]).is_empty():
            where = _where(layout, under.bbox())
            findings.append(f"labels of {name} sit on shapes that are not joined, one on {metal} at {where}")

    # Devices by the path of name properties
    blocks = set()
    for index in layout.each_cell_bottom_up():
        if any(i.property(pcells.NAME_PROPERTY) or i.cell_index in blocks for i in layout.cell(index).each_inst()):
            blocks.add(index)
    devices = {}

    # An unnamed instance is not entered, so whatever it holds belongs to no named device.
    def collect(cell: kdb.Cell, trans: kdb.ICplxTrans, path: str) -> None:
        for instance in cell.each_inst():
            label = instance.property(pcells.NAME_PROPERTY)
            if not label:
                continue
            placed = trans * instance.cplx_trans
            if instance.cell_index in blocks:
                collect(instance.cell, placed, f"{path}{label}.")
            else:
                devices[f"{path}{label}"] = {layer: _region(instance.cell, layer, placed) for layer in ("Activ", "MIM")}

    collect(top, kdb.ICplxTrans(), "")

    def named(layer: str, polygon: kdb.Polygon) -> list:
        spot = kdb.Region(polygon)
        return [device for device, regions in devices.items() if not regions[layer].interacting(spot).is_empty()]

    def owners(pieces: kdb.Region, layer: str, terminal: str, what: str) -> set:
        found = set()
        for polygon in pieces.each():
            hits = named(layer, polygon)
            if not hits:
                findings.append(f"{what} at {_where(layout, polygon.bbox())} belongs to no named device")
            found |= {f"{device}.{terminal}" for device in hits}
        return found

    # Terminals reached
    contacts = {}
    for contact in net["Cont"].interacting(activ).each():
        hits = named("Activ", contact)
        contacts.setdefault(hits[0] if hits else "no named device", []).append(contact.bbox())
    for owner, boxes in sorted(contacts.items()):
        findings.append(f"{len(boxes)} contact(s) to Activ of {owner}, one at {_where(layout, boxes[0])}")
    reached = owners(net["GatPoly"] & activ, "Activ", "g", "gate")
    reached |= owners(net["MIM"], "MIM", "p", "MIM top plate")
    reached |= owners(net["Metal5"] & conductors["MIM"], "MIM", "n", "MIM bottom plate")
    findings += [f"touches undeclared terminal {t}" for t in sorted(reached - set(declared))]
    findings += [f"does not reach declared terminal {t}" for t in declared if t not in reached]
    return findings


# Netlist

def kit_models() -> dict:
    """Terminal names of the kit devices that ihp_hdl21 writes, by model name."""
    import hdl21
    from ihp_hdl21.primitives import prim_dicts

    models = {}
    for table in vars(prim_dicts).values():
        for module in table.values() if isinstance(table, dict) else []:
            if isinstance(module, hdl21.ExternalModule):
                models[module.name.lower()] = [port.name for port in module.port_list]
    return models


def _statements(text: str) -> list:
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1][1].extend(line[1:].lower().split())
        else:
            statements.append((number, line.lower().split()))
    return statements


def check_netlist(text: str, cell: str, name: str, declared: list) -> list:
    statements = _statements(text)
    cell, name, declared = cell.lower(), name.lower(), [t.lower() for t in declared]
    models = kit_models()
    subcircuits = {}
    for n, (_, words) in enumerate(statements):
        if words[0] == ".subckt" and len(words) > 1:
            subcircuits.setdefault(words[1], (n, [word for word in words[2:] if "=" not in word]))
    if cell not in subcircuits:
        return [f"no subcircuit {cell} in the netlist"]
    findings, reached = [], set()

    def follow(subcircuit: str, nets: set, path: str, stack: tuple) -> None:
        for number, words in statements[subcircuits[subcircuit][0] + 1:]:
            if words[0] == ".ends":
                return
            if words[0].startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                if len(nodes) < 2:
                    findings.append(f"line {number}: cannot read instance {path}{words[0]}")
                    continue
                model, nodes = nodes[-1], nodes[:-1]
                if not nets & set(nodes):
                    continue
                inside = f"{path}{words[0][1:]}"
                if model in subcircuits:
                    ports = subcircuits[model][1]
                    if len(ports) != len(nodes) or model in stack:
                        findings.append(f"line {number}: cannot follow {name} into {path}{words[0]} of {model}")
                        continue
                    follow(model, {port for port, node in zip(ports, nodes) if node in nets}, f"{inside}.", (*stack, model))
                    continue
                terminals = models.get(model)
                if terminals is None or len(terminals) != len(nodes):
                    findings.append(f"line {number}: {path}{words[0]} of unknown model {model} is on {name}")
                    continue
                reached.update(f"{inside}.{t}" for t, node in zip(terminals, nodes) if node in nets)
            elif words[0][0].isalpha():
                if nets & set(words[1:]):
                    findings.append(f"line {number}: element {path}{words[0]} is on {name}")
            else:
                findings.append(f"line {number}: cannot read {' '.join(words)[:40]}")
        findings.append(f"subcircuit {subcircuit} has no .ENDS")

    follow(cell, {name}, "", (cell,))
    findings += [f"touches undeclared terminal {t}" for t in sorted(reached - set(declared))]
    findings += [f"does not reach declared terminal {t}" for t in declared if t not in reached]
    return findings


# Rule file against built views

def _path(pattern: str, cell: str, suffix: str) -> Path:
    path = Path(pattern)
    return path / f"{cell}{suffix}" if path.is_dir() else Path(pattern.replace("{cell}", cell))


def check(rules, gds: str, netlist: str) -> list:
    try:
        nets = load_rules(rules)
    except RuleError as error:
        return [f"rules: {error}"]
    findings = []
    for entry in nets:
        cell, name, declared = entry["cell"], entry["name"], entry["terminals"]
        for view, pattern, suffix in (("gds", gds, ".gds"), ("netlist", netlist, ".spice")):
            path = _path(pattern, cell, suffix)
            try:
                if not path.is_file():
                    found = [f"no {view} {path}"]
                elif view == "gds":
                    layout = kdb.Layout()
                    layout.read(str(path))
                    found = check_gds(layout, cell, name, declared)
                else:
                    found = check_netlist(path.read_text(), cell, name, declared)
            except Exception as error:
                found = [f"check crashed on {path}: {type(error).__name__}: {error}"]
            findings += [f"{cell} {name} {view}: {finding}" for finding in found]
    return findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m calm.checks.floating", description=__doc__.splitlines()[0])
    parser.add_argument("rules", help="rule file, e.g. rules/floating.toml")
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="GDS folder or path with {cell}")
    parser.add_argument("--netlist", default="build/netlist/{cell}.spice", help="netlist folder or path with {cell}")
    args = parser.parse_args(argv)
    try:
        findings = check(args.rules, args.gds, args.netlist)
    except Exception as error:
        findings = [f"check crashed: {type(error).__name__}: {error}"]
    for finding in findings:
        print(f"floating: {finding}")
    print(f"floating: FAIL ({len(findings)} findings)" if findings else "floating: PASS")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
