import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402

ROWS = {"levels32": ("at most 1", "max", "LSB", False, "adc"), "sndr": ("at least 46", "min", "dB", False, "model")}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_follows_the_sense_of_the_limit_in_either_order():
    assert datasheet_table.worst([0.0, 1.0], "max") == 1.0
    assert datasheet_table.worst([1.0, 0.0], "max") == 1.0
    assert datasheet_table.worst([47.5, 46.2], "min") == 46.2
    assert datasheet_table.worst([46.2, 47.5], "min") == 46.2


def test_results_take_each_corner_and_its_netlist(tmp_path):
    path = write(tmp_path, ["levels32,tt sample 1,1.0,LSB,schematic", "levels32,tt sample 2,0.0,LSB,schematic",
                            "levels32,ff_hot sample 1,2.0,LSB,schematic", "sndr,ss_cold,47.4,dB,schematic",
                            "other,tt,5,x,schematic"])
    table = datasheet_table.results(path, ROWS)
    assert table["levels32"]["tt"] == (1.0, 2, "schematic")
    assert table["levels32"]["ff_hot"] == (2.0, 1, "schematic")
    assert table["sndr"]["ss_cold"] == (47.4, 1, "schematic")
    assert "other" not in table


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.results(tmp_path / "absent.csv", ROWS)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.results(write(tmp_path, ["levels32,tt sample 1,high,LSB,schematic"]), ROWS)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.results(write(tmp_path, ["levels32,nowhere,1,LSB,schematic"]), ROWS)
    bad = tmp_path / "bad.csv"
    bad.write_text("row,value\nlevels32,1\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.results(bad, ROWS)


def test_limits_name_the_bench_and_refuse_a_row_without_one(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[spec]]\nname = "sndr"\nfigure = "model.sndr_db"\nmin = 46\nunit = "dB"\n')
    assert datasheet_table.limits(good) == {"sndr": ("at least 46", "min", "dB", False, "model")}
    bad = tmp_path / "bad.toml"
    bad.write_text('[[spec]]\nname = "sndr"\nmin = 46\n')
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.limits(bad)


def test_the_table_names_the_run_and_the_bench():
    table = {"sndr": {"tt": (47.1, 1, "schematic")}}
    text = datasheet_table.rst({"adc": (ROWS, table)}, "test run")
    assert "test run" in text
    assert "adc, model bench: schematic" in text
    assert "47.1" in text
    assert "adc, adc bench: not measured" in text
