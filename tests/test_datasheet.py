import pytest

from calm import datasheet

CONFIG = {"include_spec": [{"name": "gain", "min": 50}, {"name": "gain_mc", "min": 50, "samples": 3}],
          "spec": [{"name": "noise", "max": 2, "stretch": True}]}
VALUES = """row,where,value,unit,netlist
gain,tt,60,dB,layout
gain,ss_hot,55,dB,layout
gain_mc,tt sample 1,58,dB,layout
gain_mc,tt sample 2,52,dB,layout
gain_mc,tt sample 3,57,dB,layout
noise,ff_cold,1.5,uV,layout
"""


def test_rows_by_corner_and_worst_sample():
    lines = datasheet.table(CONFIG, VALUES).splitlines()
    assert lines[2] == "| gain | at least 50 dB | 60 | 55 |  | 52 | 52 | 2 dB |"
    assert lines[3] == "| noise (stretch) | at most 2 uV |  |  | 1.5 |  | 1.5 | 0.5 uV |"


def test_worst_sample_in_either_order():
    head, *rows = VALUES.splitlines()
    shuffled = "\n".join([head, *reversed(rows)])
    assert datasheet.table(CONFIG, shuffled) == datasheet.table(CONFIG, VALUES)


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value\ngain,tt,high\n"])
def test_garbled_values_fail(text):
    with pytest.raises((datasheet.DatasheetError, ValueError)):
        datasheet.table(CONFIG, text)


def test_doc_without_its_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# block\n")
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nmin = 50\n')
    assert datasheet.main([str(config), str(values), str(doc)]) == 1


def test_corners_come_from_the_limits_file():
    config = CONFIG | {"include_corner": ["tt", "fs_hot"]}
    text = VALUES + "gain,fs_hot,51,dB,layout\n"
    lines = datasheet.table(config, text).splitlines()
    assert lines[0] == "| row | limit | tt | fs_hot | worst of the samples | worst | margin |"
    assert lines[2] == "| gain | at least 50 dB | 60 | 51 | 52 | 51 | 1 dB |"
