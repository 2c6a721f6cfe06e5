import pytest

from calm import tech


def test_layers_come_from_the_kit():
    assert tech.layer("Metal1") != tech.layer("Metal2")
    assert tech.layer("Metal3", "text")[0] == tech.layer("Metal3")[0]
    assert tech.layer("TopMetal1") in tech.layers().values()


def test_rules_come_from_the_drc_deck():
    assert tech.grid_nm() == 5
    assert tech.rule("M1_a") > 0
    assert tech.snap(1001) == 1005
    assert tech.snap(1000) == 1000


def test_unknown_layer_and_rule_fail():
    with pytest.raises(tech.KitError):
        tech.layer("Metal9")
    with pytest.raises(tech.KitError):
        tech.rule("NoSuchRule_a")


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setattr(tech, "KIT", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.kit_root()


def test_garbled_layer_file_fails(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    (folder / "sg13g2.lyp").write_text("<layer-properties><properties><name>x</name></properties></layer-properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tech.layers.cache_clear()
    try:
        with pytest.raises(tech.KitError, match="Metal1"):
            tech.layers()
    finally:
        monkeypatch.undo()
        tech.layers.cache_clear()
