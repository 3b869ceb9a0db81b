"""Crossing-run table: worst figures, 3 sigma spreads and broken inputs."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "crossing_table", Path(__file__).resolve().parents[1] / "tools" / "crossing_table.py")
crossing_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossing_table)


def write(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_worst_is_picked_in_both_orders(tmp_path):
    for name, order in (("a", ["60.5", "58.25"]), ("b", ["58.25", "60.5"])):
        write(tmp_path / name, [f"ota_b_pm,tt_low,{order[0]},deg,schematic",
                                f"ota_b_pm,tt_high,{order[1]},deg,schematic",
                                f"residue_settling,tt_low,{order[0]},%,schematic",
                                f"residue_settling,tt_high,{order[1]},%,schematic"])
        values = crossing_table.read_values(tmp_path / name / "spec" / "values.csv")
        assert crossing_table.worst(values, "ota_b_pm", True) == 58.25
        assert crossing_table.worst(values, "residue_settling", False) == 60.5


def test_three_sigma_spread_known_answer(tmp_path):
    write(tmp_path / "c", [f"comparator_offset_flash,tt_sample_{index},{value},mV,schematic"
                           for index, value in enumerate([-2.0, 0.0, 2.0, 4.0], 1)])
    values = crossing_table.read_values(tmp_path / "c" / "spec" / "values.csv")
    low, high = crossing_table.spread(values, "comparator_offset_flash")
    sigma = (20 / 3) ** 0.5
    assert low == pytest.approx(1.0 - 3 * sigma)
    assert high == pytest.approx(1.0 + 3 * sigma)


def test_table_marks_a_row_that_did_not_run(tmp_path):
    write(tmp_path / "ff_hot", ["ota_c_pm,ff_hot,66.2,deg,schematic"])
    text = crossing_table.table([tmp_path / "ff_hot"], [("ota_c_pm", "min"), ("cmfb_pm", "min")])
    assert "| ota_c_pm | 66.2 |" in text
    assert "| cmfb_pm | not run |" in text


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(crossing_table.TableError, match="missing"):
        crossing_table.read_values(tmp_path / "none.csv")
    write(tmp_path / "g", ["ota_c_pm,ff_hot,sixty,deg,schematic"])
    with pytest.raises(crossing_table.TableError, match="unreadable"):
        crossing_table.read_values(tmp_path / "g" / "spec" / "values.csv")
    (tmp_path / "h.csv").write_text("name,value\nota_c_pm,60\n")
    with pytest.raises(crossing_table.TableError, match="columns"):
        crossing_table.read_values(tmp_path / "h.csv")
    (tmp_path / "e.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(crossing_table.TableError, match="no figure"):
        crossing_table.read_values(tmp_path / "e.csv")


def test_three_sigma_bounds_as_signoff_writes_them(tmp_path):
    write(tmp_path / "s", ['comparator_offset_flash_f0,"ff_hot, 3sigma of 20 samples",27.5,mV,schematic',
                           'comparator_offset_flash_f0,"ff_hot, 3sigma of 20 samples",-24.0,mV,schematic'])
    values = crossing_table.read_values(tmp_path / "s" / "spec" / "values.csv")
    assert crossing_table.spread(values, "comparator_offset_flash_f0") == (-24.0, 27.5)
