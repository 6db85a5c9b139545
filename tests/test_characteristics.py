# ==============================================================================
# tests/test_characteristics.py: datasheet table from a run
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("characteristics",
                                              REPO / "plots" / "characteristics.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def points(*pairs):
    return [(where, value, "x") for where, value in pairs]


def test_worst_of_a_maximum_in_both_orders():
    row = {"max": 20}
    assert table.worst(row, points(("tt", 13.0), ("ff_hot", 15.0)))[0] == "ff_hot"
    assert table.worst(row, points(("ff_hot", 15.0), ("tt", 13.0)))[0] == "ff_hot"


def test_worst_of_a_minimum_in_both_orders():
    row = {"min": 55}
    assert table.worst(row, points(("tt", 74.0), ("ss_cold", 64.0)))[0] == "ss_cold"
    assert table.worst(row, points(("ss_cold", 64.0), ("tt", 74.0)))[0] == "ss_cold"


def test_worst_of_a_window_is_farthest_from_its_middle():
    row = {"min": 0.9, "max": 1.1}
    assert table.worst(row, points(("tt", 1.0), ("ff_hot", 0.93)))[0] == "ff_hot"
    assert table.worst(row, points(("ff_hot", 1.08), ("tt", 1.0)))[0] == "ff_hot"


def test_typical_is_tt_or_the_median():
    assert table.typical(points(("ss_cold", 3.0), ("tt", 1.0), ("ff_hot", 2.0))) == 1.0
    assert table.typical(points(("ss_cold lp=1", 3.0), ("tt lp=1", 1.0),
                                ("ff_hot lp=1", 2.0))) == 1.0
    assert table.typical(points(("tt sample 1", 3.0), ("tt sample 2", 1.0),
                                ("tt sample 3", 2.0))) == 2.0


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nugf_min,tt,fast,MHz,schematic\n")
    with pytest.raises(table.TableError):
        table.read_values(path)
