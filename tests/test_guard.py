import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from blocks import fgcell
from calm import pcells, route
from calm.checks import guard

CASES = Path(__file__).parent / "cases" / "guard"
VDD_WELL = {"mi1", "mfg", "m1"}


@pytest.fixture(scope="module")
def drawn():
    return fgcell.layout()


@pytest.fixture
def copy(drawn):
    layout = drawn[0].dup()
    return layout, layout.cell(fgcell.NAME)


def write(layout, path):
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return str(path)


def centre(top, name):
    for instance in top.each_inst():
        if instance.property(pcells.NAME_PROPERTY) == name:
            return instance.bbox().center()
    raise KeyError(name)


def ring_shapes(top, name):
    """The top-level Activ shapes of the ring round a device: its top side and what touches it."""
    shapes = top.shapes(route.layer_index(top.layout(), "Activ"))
    middle = centre(top, name)
    above = [s for s in shapes.each() if s.box.left <= middle.x <= s.box.right and s.box.bottom > middle.y]
    side = min(above, key=lambda s: s.box.bottom)
    ring = kdb.Region([s.box for s in shapes.each()]).merged().interacting(kdb.Region(side.box))
    return [s for s in shapes.each() if not kdb.Region(s.box).interacting(ring).is_empty()], side


def named(findings):
    return {line.split(": ")[1].split()[0] for line in findings}


def test_clean_cell_passes(drawn, tmp_path, capsys):
    assert guard.check(*drawn) == []
    assert guard.main([write(drawn[0], tmp_path / "fgcell.gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard: PASS"


def test_ring_with_gap_fails(copy):
    layout, top = copy
    _, side = ring_shapes(top, "mfg")
    box, x = side.box, centre(top, "mfg").x
    top.shapes(side.layer).erase(side)
    top.shapes(side.layer).insert(kdb.Box(box.left, box.bottom, x - 500, box.top))
    top.shapes(side.layer).insert(kdb.Box(x + 500, box.bottom, box.right, box.top))
    findings = guard.check(layout, top)
    assert named(findings) == VDD_WELL
    assert all("missing guard ring" in line and "(pmosHV)" in line for line in findings)


def test_missing_ntap_ring_names_the_well(copy):
    layout, top = copy
    shapes, _ = ring_shapes(top, "mfg")
    assert len(shapes) == 4
    for shape in shapes:
        top.shapes(shape.layer).erase(shape)
    findings = guard.check(layout, top)
    assert "mfg" in named(findings) and named(findings) <= VDD_WELL


def test_missing_ptap_ring_names_mi2(copy):
    layout, top = copy
    shapes, _ = ring_shapes(top, "mi2")
    for shape in shapes:
        top.shapes(shape.layer).erase(shape)
    findings = guard.check(layout, top)
    assert len(findings) == 1
    assert re.match(r"missing guard ring: mi2 \(nmosHV\) at \(\d+\.\d{3}, \d+\.\d{3}\)$", findings[0])


def test_garbled_file_fails():
    result = subprocess.run([sys.executable, "-m", "calm.checks.guard", str(CASES / "garbled.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1] == "guard: FAIL (1 findings)"


def test_missing_file_fails(tmp_path, capsys):
    assert guard.main([str(tmp_path / "absent.gds")]) != 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard: FAIL (1 findings)"


def test_cell_without_devices_fails(tmp_path, capsys):
    layout = kdb.Layout()
    top = layout.create_cell("empty")
    route.box(top, "Activ", 0, 0, 1000, 1000)
    assert guard.main([write(layout, tmp_path / "empty.gds")]) != 0
    assert "no devices found" in capsys.readouterr().out


def test_lv_cell_is_named_as_not_applied(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bitcell")
    route.box(top, "Activ", 0, 0, 1000, 300)
    route.box(top, "GatPoly", 400, -200, 530, 500)
    path = write(layout, tmp_path / "bitcell.gds")
    with pytest.raises(guard.NotApplied, match="1 sg13_lv gates"):
        guard.check_file(path)
    assert guard.main([path]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{path}: not applied: 1 sg13_lv gates") and lines[-1] == "guard: PASS"


def test_lv_cell_does_not_hide_a_broken_hv_cell(drawn, copy, tmp_path, capsys):
    layout, top = copy
    for shape in ring_shapes(top, "mi2")[0]:
        top.shapes(shape.layer).erase(shape)
    lv = kdb.Layout()
    lv.dbu = 0.001
    cell = lv.create_cell("bitcell")
    route.box(cell, "Activ", 0, 0, 1000, 300)
    route.box(cell, "GatPoly", 400, -200, 530, 500)
    assert guard.main([write(lv, tmp_path / "bitcell.gds"), write(layout, tmp_path / "broken.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "guard: FAIL (1 findings)"


@pytest.mark.parametrize("broken_first", [False, True])
def test_file_order(drawn, copy, tmp_path, capsys, broken_first):
    layout, top = copy
    for shape in ring_shapes(top, "mi2")[0]:
        top.shapes(shape.layer).erase(shape)
    clean, broken = write(drawn[0], tmp_path / "clean.gds"), write(layout, tmp_path / "broken.gds")
    assert guard.main([broken, clean] if broken_first else [clean, broken]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "guard: FAIL (1 findings)"
    found = [line for line in lines if "missing guard ring" in line]
    assert len(found) == 1 and found[0].startswith(f"{broken}: missing guard ring: mi2 (nmosHV) at (")
