"""Layers, grid and rule values of the ihp-sg13g2 kit, read from the kit's own files."""

import functools
import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no {KIT} kit under PDK_ROOT ({root})")
    return path


def klayout_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout"


@functools.lru_cache(maxsize=None)
def layers() -> dict:
    """Map 'Metal1.drawing' to (8, 0), from the kit's layer properties."""
    path = klayout_dir() / "tech" / "sg13g2.lyp"
    table = {}
    for node in ElementTree.parse(path).getroot().iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path} holds no Metal1.drawing layer")
    return table


def layer(name: str, purpose: str = "drawing") -> tuple:
    key = f"{name}.{purpose}"
    try:
        return layers()[key]
    except KeyError:
        raise KitError(f"the kit has no layer {key}") from None


@functools.lru_cache(maxsize=None)
def rules() -> dict:
    """The rule values that the kit's DRC deck reads, in um."""
    path = klayout_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(path.read_text())["drc_rules"]
    if "grid" not in values:
        raise KitError(f"{path} holds no grid")
    return values


def rule(name: str) -> float:
    try:
        return float(rules()[name])
    except KeyError:
        raise KitError(f"the kit's DRC deck has no rule {name}") from None


def grid_nm() -> int:
    return round(rule("grid") * 1000)


def snap(value_nm: float) -> int:
    """Round up to the manufacturing grid, in nm."""
    step = grid_nm()
    return int(-(-round(value_nm) // step) * step)


def nm(value_um: float) -> int:
    return round(value_um * 1000)


# Metal stack, bottom to top: (metal, via above it)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def load_pcells():
    """Register the kit's SG13_dev PCell library in this Python and return it."""
    import klayout.db as kdb

    python = klayout_dir() / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # The kit's loader writes each module to the temporary folder under a fixed name and deletes it
    # after the import, so two builds at once delete each other's files. Each import gets its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="calm-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved

    library = kdb.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's SG13_dev PCell library did not register")
    return library
