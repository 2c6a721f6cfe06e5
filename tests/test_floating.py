import re
import tomllib
from pathlib import Path

import pytest

from blocks import common, fgarray, fgcell, fgserial, fgtrim
from calm import pcells, route
from calm.checks import floating

CASES = Path(__file__).parent / "cases" / "floating"
RULES = Path(__file__).parents[1] / "rules" / "floating.toml"
DECLARED = ["mfg.g", "mtun.g", "ccg.p"]
TRIM = [f"cell.{terminal}" for terminal in DECLARED]


@pytest.fixture(scope="module")
def drawn():
    return fgcell.layout()


@pytest.fixture(scope="module")
def trim():
    return fgtrim.layout()


@pytest.fixture(scope="module")
def build(tmp_path_factory, drawn, trim):
    folder = tmp_path_factory.mktemp("build")
    saved, common.BUILD = common.BUILD, folder
    try:
        common.write_netlist(fgcell.schematic(), "blocks/fgcell.py")
        common.write_gds(drawn[0], fgcell.NAME)
        common.write_netlist(fgtrim.schematic(), "blocks/fgtrim.py")
        common.write_gds(trim[0], fgtrim.NAME)
        for block in (fgarray, fgserial):
            common.write_netlist(block.schematic(), f"blocks/{block.NAME}.py")
            common.write_gds(block.layout()[0], block.NAME)
    finally:
        common.BUILD = saved
    return folder


def run(capsys, rules, build):
    code = floating.main([str(rules), "--gds", str(build / "gds"), "--netlist", f"{build}/netlist/{{cell}}.spice"])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def test_clean_blocks_pass(capsys, build):
    code, lines = run(capsys, RULES, build)
    assert (code, lines) == (0, ["floating: PASS"])


def test_undeclared_gate_fails_both_views(capsys, build):
    code, lines = run(capsys, CASES / "no_mtun.toml", build)
    assert code == 1 and lines[-1] == "floating: FAIL (2 findings)"
    assert "fgcell fg gds: touches undeclared terminal mtun.g" in lines[0]
    assert "fgcell fg netlist: touches undeclared terminal mtun.g" in lines[1]


@pytest.mark.parametrize("rules", [CASES / "missing.toml", CASES / "garbled.toml", CASES / "no_terminals.toml"])
def test_bad_rule_file_fails(capsys, build, rules):
    code, lines = run(capsys, rules, build)
    assert code == 1 and "floating: rules:" in lines[0] and lines[-1] == "floating: FAIL (1 findings)"


def test_missing_views_fail(capsys, tmp_path):
    nets = len(tomllib.loads(RULES.read_text())["net"])
    code, lines = run(capsys, RULES, tmp_path)
    assert nets == 18 and code == 1 and lines[-1] == f"floating: FAIL ({2 * nets} findings)"


def add_diffusion_contact(cell):
    """Activ and contact above the mfg gate pad, joined to it on Metal1."""
    mfg = next(i for i in cell.each_inst() if i.property(pcells.NAME_PROPERTY) == "mfg")
    metal1 = route.layer_index(cell.layout(), "Metal1")
    frame = mfg.bbox()
    pads = [s.box for s in cell.shapes(metal1).each()
            if s.is_box() and frame.left < s.box.center().x < frame.right and s.box.bottom > frame.bottom]
    pad = min(pads, key=lambda box: box.bottom)
    x, y = pad.center().x, pad.top + 500
    route.centred(cell, "Activ", x, y, 400, 400)
    route.centred(cell, "Cont", x, y, 160, 160)
    route.box(cell, "Metal1", x - 150, pad.center().y, x + 150, y + 150)


def test_diffusion_contact_fails(drawn):
    layout = drawn[0].dup()
    add_diffusion_contact(layout.cell(fgcell.NAME))
    findings = floating.check_gds(layout, fgcell.NAME, "fg", DECLARED)
    assert len(findings) == 1 and "1 contact(s) to Activ of no named device" in findings[0]


def test_diffusion_contact_inside_fgtrim_fails(trim):
    layout = trim[0].dup()
    add_diffusion_contact(layout.cell(fgcell.NAME))
    findings = floating.check_gds(layout, fgtrim.NAME, "fg", TRIM)
    assert len(findings) == 1 and "1 contact(s) to Activ of no named device" in findings[0]


def test_unnamed_level_fails(trim):
    layout = trim[0].dup()
    top = layout.cell(fgtrim.NAME)
    next(i for i in top.each_inst() if i.property(pcells.NAME_PROPERTY) == "cell").delete_property(pcells.NAME_PROPERTY)
    findings = floating.check_gds(layout, fgtrim.NAME, "fg", TRIM)
    assert sum("belongs to no named device" in finding for finding in findings) == 3
    assert [f for f in findings if "declared" in f] == [f"does not reach declared terminal {t}" for t in TRIM]


def test_missing_label_fails(drawn):
    layout = drawn[0].dup()
    top = layout.cell(fgcell.NAME)
    texts = top.shapes(route.layer_index(layout, "Metal3", "text"))
    for shape in [s for s in texts.each() if s.text.string == "fg"]:
        texts.erase(shape)
    assert floating.check_gds(layout, fgcell.NAME, "fg", DECLARED) == ["no label fg on any metal in fgcell"]


@pytest.mark.parametrize("netlist, finding", [
    ("clean.spice", None),
    ("extra_gate.spice", "touches undeclared terminal mleak.g"),
    ("resistor.spice", "element rleak is on fg"),
    ("unreadable.spice", "cannot read .param leak=1meg"),
])
def test_netlist_cases(netlist, finding):
    findings = floating.check_netlist((CASES / netlist).read_text(), "fgcell", "fg", DECLARED)
    if finding is None:
        assert findings == []
    else:
        assert len(findings) == 1 and finding in findings[0]


def test_fgtrim_netlist_extra_gate_fails():
    findings = floating.check_netlist((CASES / "fgtrim_extra_gate.spice").read_text(), "fgtrim", "fg", TRIM)
    assert findings == ["touches undeclared terminal cell.mleak.g"]


def test_fgtrim_netlist_without_fgcell_fails(build):
    text = (build / "netlist" / "fgtrim.spice").read_text()
    text = re.sub(r"^\.SUBCKT fgcell$.*?^\.ENDS$", "", text, flags=re.S | re.M)
    findings = floating.check_netlist(text, "fgtrim", "fg", TRIM)
    assert "xcell of unknown model fgcell is on fg" in findings[0]
    assert findings[1:] == [f"does not reach declared terminal {t}" for t in TRIM]
