"""The cost table: core-minutes and device-iterations from run folders."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import cost_table  # noqa: E402
from cost_table import CostError  # noqa: E402

CELLS = """* two cells
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv
.ends buf
"""

DECK = """* bench
.lib /pdk/models/cornerMOSlv.lib mos_tt
.include /pdk/models/bondpad.lib
.include cells.spice
.subckt local a y vdd vss
xl y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
xb1 in mid vdd 0 buf
xb2 mid out vdd 0
+ buf
xl1 out o2 vdd 0 local
xm o2 out 0 0 sg13_hv_nmos w=1u l=0.45u
.control
xfake a b c d sg13_lv_nmos
tran 1n 10n
rusage totiter
.endc
.end
"""


def write_run(folder, iterations="Total iterations = 1200", start=1000.0, stop=1000.0 + 90):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log").write_text(f"Doing analysis\n{iterations}\n")
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / "run.log.cmd", (start, start))
    for name in ("cells.spice", "run.sp"):
        os.utime(folder / name, (start, start))
    os.utime(folder / "run.log", (stop, stop))


def test_deck_transistors_read_the_included_cells(tmp_path):
    # two buffers of two inverters of two devices, a local cell of one and one device at
    # the top; the line inside .control is not part of the circuit
    write_run(tmp_path / "run")
    assert cost_table.deck_transistors(tmp_path / "run" / "run.sp", [Path("/pdk")]) == 10


def test_a_missing_included_netlist_fails(tmp_path):
    write_run(tmp_path / "run")
    (tmp_path / "run" / "cells.spice").unlink()
    with pytest.raises(CostError, match="cells.spice"):
        cost_table.deck_transistors(tmp_path / "run" / "run.sp", [Path("/pdk")])


def test_iterations_take_the_last_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 178\nmore\nTotal iterations = 1048\n")
    assert cost_table.iterations(log) == 1048


@pytest.mark.parametrize("text", ["no count here\n", "Total iterations = many\n",
                                  "Total iterations = 12.5\n"])
def test_iterations_missing_or_garbled_fail(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(CostError):
        cost_table.iterations(log)


def test_run_cost_known_answer(tmp_path):
    write_run(tmp_path / "run")
    minutes, count, devices = cost_table.run_cost(tmp_path / "run", [Path("/pdk")])
    assert minutes == pytest.approx(1.5)
    assert count == 1200
    assert devices == 12000


def test_bench_costs_add_runs_and_keep_faults_apart(tmp_path):
    write_run(tmp_path / "spec" / "loop" / "tt", stop=1000.0 + 60)
    write_run(tmp_path / "spec" / "loop" / "ss_cold", iterations="Total iterations = 300",
              stop=1000.0 + 180)
    write_run(tmp_path / "faults" / "ota_b" / "run" / "spec" / "loop" / "tt")
    # the run's log, written to the end of the fault's run, is not part of its build
    for name, when in (("patch.log.cmd", 900.0), ("patch.log", 901.0), ("build.log.cmd", 902.0),
                       ("build.log", 929.0), ("run.log.cmd", 930.0), ("run.log", 2000.0)):
        (tmp_path / "faults" / "ota_b" / name).write_text("")
        os.utime(tmp_path / "faults" / "ota_b" / name, (when, when))
    table = cost_table.bench_costs(tmp_path, [Path("/pdk")])
    assert table[("ota_b", "patch and build")] == [1, pytest.approx(0.5), 0, 0]
    assert table[("", "loop")] == [2, pytest.approx(4.0), 1500, 15000]
    assert table[("ota_b", "loop")] == [1, pytest.approx(1.5), 1200, 12000]
    text = cost_table.markdown(table)
    assert "| loop | 2 | 4.0 | 1500 | 1.5e+04 |" in text
    assert "| loop under the fault ota_b | 1 | 1.5 | 1200 | 1.2e+04 |" in text
    assert "| in all | 4 | 6.0 | 2700 | 2.7e+04 |" in text


def test_a_run_folder_without_its_command_fails(tmp_path):
    write_run(tmp_path / "spec" / "loop" / "tt")
    (tmp_path / "spec" / "loop" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(CostError, match="no \\*.cmd"):
        cost_table.bench_costs(tmp_path, [Path("/pdk")])


def test_a_deck_log_without_a_count_fails(tmp_path):
    write_run(tmp_path / "spec" / "loop" / "tt", iterations="")
    with pytest.raises(CostError, match="Total iterations"):
        cost_table.bench_costs(tmp_path, [Path("/pdk")])


def write_fault_with_removed_copy(tmp_path, copy):
    """A fault whose run's deck includes a netlist of its patched copy COPY, which is gone."""
    fault = tmp_path / "run" / "faults" / "tap"
    write_run(tmp_path / "run" / "spec" / "model" / "tt")
    write_run(fault / "run" / "spec" / "model" / "tt")
    deck = fault / "run" / "spec" / "model" / "tt" / "run.sp"
    deck.write_text(DECK.replace(".include cells.spice", f".include {copy}/spice/cells.spice"))
    (fault / "patch.log.cmd").write_text(f"cd {copy} && patch -p1 -i tap.patch\n")
    (fault / "run.log.cmd").write_text(f"cd {copy} && signoff run x.toml\n")
    return fault


def test_a_removed_copy_is_read_from_the_project_and_said(tmp_path):
    copy = tmp_path / "gone" / "proj"
    write_fault_with_removed_copy(tmp_path, copy)
    project = tmp_path / "proj"
    (project / "spice").mkdir(parents=True)
    (project / "spice" / "cells.spice").write_text(CELLS)
    stand_ins = set()
    table = cost_table.bench_costs(tmp_path / "run", [Path("/pdk")], project, stand_ins)
    # the same 10 transistors as the run outside the fault, times 1200 iterations
    assert table[("tap", "model")][3] == 12000
    assert table[("", "model")][3] == 12000
    assert stand_ins == {"tap"}


def test_a_removed_copy_without_a_project_file_fails(tmp_path):
    write_fault_with_removed_copy(tmp_path, tmp_path / "gone" / "proj")
    (tmp_path / "proj").mkdir()
    with pytest.raises(CostError, match="cells.spice"):
        cost_table.bench_costs(tmp_path / "run", [Path("/pdk")], tmp_path / "proj", set())


def test_a_fault_without_its_copy_named_fails(tmp_path):
    fault = write_fault_with_removed_copy(tmp_path, tmp_path / "gone" / "proj")
    (fault / "patch.log.cmd").write_text("patch -p1 -i tap.patch\n")
    (fault / "run.log.cmd").write_text("signoff run x.toml\n")
    with pytest.raises(CostError, match="patched copy"):
        cost_table.bench_costs(tmp_path / "run", [Path("/pdk")], tmp_path / "proj", set())
