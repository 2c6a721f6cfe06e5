"""Shared by the block generators: the Hdl21 schematic from a device table, and the file writers."""

import io
from pathlib import Path

import hdl21 as h
import klayout.db as kdb
from hdl21.prefix import µ
import ihp_hdl21
from ihp_hdl21.primitives import primitives as kit

BUILD = Path("build")

SCHEMATIC = {
    "pmosHV": (kit.HV_PMOS, ihp_hdl21.IhpMosHvParams, ("d", "g", "s", "b")),
    "nmosHV": (kit.HV_NMOS, ihp_hdl21.IhpMosHvParams, ("d", "g", "s", "b")),
    "pmos": (kit.LV_PMOS, ihp_hdl21.IhpMosParams, ("d", "g", "s", "b")),
    "nmos": (kit.LV_NMOS, ihp_hdl21.IhpMosParams, ("d", "g", "s", "b")),
    "cmim": (kit.CAP_CMIM, ihp_hdl21.IhpCapParams, ("p", "n")),
}


def schematic(name: str, ports: list, devices: dict) -> h.Module:
    """An Hdl21 module with the ports in order and one kit device for each row of the table.

    A row names its kind, its sizes in um (w, l, and ng for a MOS) and the net on each terminal."""
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    for instance, row in devices.items():
        kind, params, terminals = SCHEMATIC[row["kind"]]
        if row["kind"] == "cmim":
            values = params(w=row["w"] * µ, l=row["l"] * µ)
        else:
            values = params(w=row["w"] * µ, l=row["l"] * µ, ng=row.get("ng", 1))
        connections = {}
        for terminal in terminals:
            net = row[terminal]
            if not hasattr(module, net):
                module.add(h.Signal(name=net))
            connections[terminal] = getattr(module, net)
        module.add(kind(values)(**connections), name=instance)
    return module


def write_netlist(module: h.Module, generator: str) -> Path:
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    body = "\n".join(line for line in text.getvalue().splitlines() if not line.startswith("* Anonymous"))
    path = BUILD / "netlist" / f"{module.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {module.name}, written by {generator} with Hdl21; do not edit\n{body}\n")
    return path


def new_layout(name: str) -> tuple:
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def layout_of(name: str, draw) -> tuple:
    """A new layout whose top cell, named name, the draw function fills."""
    layout, top = new_layout(name)
    draw(top)
    return layout, top


def write_gds(layout: kdb.Layout, name: str) -> Path:
    path = BUILD / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def write_block(module: h.Module, layout: kdb.Layout, generator: str) -> None:
    """Both views of a block: its netlist and its GDS."""
    write_netlist(module, generator)
    write_gds(layout, module.name)


# Rows of a device table for the sg13_lv blocks, sizes in um
LV_LENGTH = 0.13


def nmos(w: float, d: str, g: str, s: str, ng: int = 1, l: float = LV_LENGTH) -> dict:
    return {"kind": "nmos", "w": w, "l": l, "ng": ng, "d": d, "g": g, "s": s, "b": "vss"}


def pmos(w: float, d: str, g: str, s: str, ng: int = 1, l: float = LV_LENGTH) -> dict:
    return {"kind": "pmos", "w": w, "l": l, "ng": ng, "d": d, "g": g, "s": s, "b": "vdd"}


def inverter(name: str, source: str, out: str, wn: float, wp: float, ngn: int = 1, ngp: int = 1) -> dict:
    return {f"{name}_n": nmos(wn, out, source, "vss", ngn), f"{name}_p": pmos(wp, out, source, "vdd", ngp)}


def nand2(name: str, a: str, b: str, out: str, wn: float, wp: float) -> dict:
    """Input a sits next to the output in the nMOS stack."""
    return {f"{name}_na": nmos(wn, out, a, f"{name}_s"), f"{name}_nb": nmos(wn, f"{name}_s", b, "vss"),
            f"{name}_pa": pmos(wp, out, a, "vdd"), f"{name}_pb": pmos(wp, out, b, "vdd")}
