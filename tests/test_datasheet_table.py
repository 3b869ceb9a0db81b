"""Datasheet table: values by corner, bounds and failures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet_table  # noqa: E402

ROWS = [
    {"name": "pm", "figure": "loop.pm_deg", "min": 55, "unit": "deg"},
    {"name": "offset", "figure": "comparator.offset_mv", "min": -20, "max": 20, "unit": "mV",
     "samples": 20, "corners": ["tt", "ff_cold"]},
    {"name": "gain", "figure": "trim_mc.gain_pct", "max": 0.15, "unit": "%", "samples": 3},
]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_table_known_values(tmp_path):
    values = datasheet_table.read_values(write_values(tmp_path / "values.csv", [
        "pm,tt,59.12,deg,schematic", "pm,ss_cold,70.06,deg,schematic", "pm,ff_cold,57.5,deg,schematic",
        "offset,\"tt, 3sigma of 20 samples\",-16.5,mV,schematic",
        "offset,\"tt, 3sigma of 20 samples\",14.25,mV,schematic",
        "offset,\"ff_cold, 3sigma of 20 samples\",17.0,mV,schematic",
        "offset,\"ff_cold, 3sigma of 20 samples\",-12.0,mV,schematic",
        "gain,tt sample 1,0.12,%,schematic", "gain,tt sample 2,0.03,%,schematic",
        "gain,tt sample 3,0.07,%,schematic"]))
    lines = datasheet_table.table(ROWS, values).splitlines()
    assert lines[2] == "| pm | ≥ 55 | deg | 59.12 | 70.06 | not measured | 57.5 | transistors, core_a extracted |"
    assert lines[3] == ("| offset | ≥ -20 and ≤ 20 | mV | -16.5 to 14.25 | not judged | not judged | -12 to 17 "
                        "| schematic, 20 mismatch samples |")
    assert lines[4].startswith("| gain | ≤ 0.15 | % | 0.03 to 0.12 | not judged |")


def test_unknown_bench_fails(tmp_path):
    values = datasheet_table.read_values(write_values(tmp_path / "values.csv", ["x,tt,1,V,schematic"]))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([{"name": "x", "figure": "nobench.x", "max": 1}], values)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "absent.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write_values(tmp_path / "bad.csv", ["pm,tt,fifty,deg,schematic"]))
    bad = tmp_path / "columns.csv"
    bad.write_text("name,value\npm,1\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(bad)


def test_every_bench_of_the_configuration_has_a_source():
    # make plots stops on a row whose bench has no source, which CI does not run
    import tomllib
    root = Path(__file__).resolve().parent.parent
    with open(root / "signoff" / "numpipetrim.toml", "rb") as handle:
        benches = [bench["name"] for bench in tomllib.load(handle)["bench"]]
    assert "comparator_timing" in benches
    assert [name for name in benches if name not in datasheet_table.SOURCES] == []
