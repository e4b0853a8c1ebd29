import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402


def test_limits_read_as_written():
    assert tables.limit({"min": 150, "max": 450, "unit": "uV"}) == "150 to 450 uV"
    assert tables.limit({"max": 1.5, "unit": "dB"}) == "at most 1.5 dB"
    assert tables.limit({"min": 1000}) == "at least 1000"
    assert tables.limit({"max": 1.5, "unit": "uA", "stretch": True}) == "at most 1.5 uA (stretch)"
    assert tables.limit({"stretch": True}) == "recorded (stretch)"


def test_numbers_keep_four_figures_and_whole_counts():
    assert tables.number(283.218) == "283.2"
    assert tables.number(94818.0) == "94818"
    assert tables.number(24411.88) == "24412"
    assert tables.number(0.0982) == "0.0982"
    assert tables.number(-1.25e-5) == "-1.25e-05"


def test_samples_give_the_range_of_the_samples_alone():
    values = {"tt": 1.0, "ss": 9.0, "tt sample 1": 3.0, "tt sample 2": 2.0}
    assert tables.samples(values) == "2 to 3"
    assert tables.samples({"tt": 1.0}) == ""


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatency,tt,0.19,ms,schematic\nlatency,ss,0.16,ms,schematic\n")
    assert tables.values_of(path) == {"latency": {"tt": 0.19, "ss": 0.16}}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        tables.values_of(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\nlatency,tt,0.19\n")
    with pytest.raises(SystemExit):
        tables.values_of(path)
    path.write_text("row,where,value,unit,netlist\nlatency,tt,fast,ms,schematic\n")
    with pytest.raises(ValueError):
        tables.values_of(path)


def test_stretch_status_comes_from_the_run_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"
                    "| stretch window | at least 200 | 377 | uV | ff | 254 | 377 | missed on the schematic (stretch) |\n"
                    "| binding row | at most 5 | 4 | uV | ff | 3 | 4 | met on the schematic |\n")
    assert tables.stretch_statuses(path) == {"stretch window": "missed (stretch)"}
    path.write_text("| a | b |\n|---|\n| garbled | line |\n")
    with pytest.raises(SystemExit):
        tables.stretch_statuses(path)


def test_a_document_without_markers_is_refused(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("# Title\n")
    with pytest.raises(SystemExit):
        tables.replace(path, "results", ["| a |"])
    path.write_text("<!-- BEGIN results (generated) -->\nold\n<!-- END results -->\n")
    tables.replace(path, "results", ["new"])
    assert path.read_text() == "<!-- BEGIN results (generated) -->\nnew\n<!-- END results -->\n"
