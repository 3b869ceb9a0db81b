"""Waveform reading: crossings, interpolation and garbled input."""

import pytest

from numpipetrim import spice


def test_crossings_rise_and_fall_are_not_swapped():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert spice.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert spice.crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.5])


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        spice.crossings([0, 1], [0, 1], 0.5, "both")


def test_value_at_interpolates_and_bounds():
    time = [0.0, 1.0, 3.0]
    value = [0.0, 2.0, 6.0]
    assert spice.value_at(time, value, 2.0) == pytest.approx(4.0)
    with pytest.raises(spice.SimulationError):
        spice.value_at(time, value, 3.5)


def test_printed_values():
    text = "timepoints = 1200\n  i_vdda = -1.5e-03\n"
    values = spice.printed_values(text, ["timepoints", "i_vdda"])
    assert values == {"timepoints": 1200.0, "i_vdda": -1.5e-3}


def test_printed_value_missing_or_twice_fails():
    with pytest.raises(spice.SimulationError, match="found 0"):
        spice.printed_values("a = 1\n", ["b"])
    with pytest.raises(spice.SimulationError, match="found 2"):
        spice.printed_values("a = 1\na = 2\n", ["a"])
    with pytest.raises(spice.SimulationError):
        spice.printed_values("a = nan\n", ["a"])


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = spice.read_table(path, ["time", "v(b)"])
    assert table["v(b)"] == [2.0, 4.0]


def test_read_table_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(path, ["time", "v(a)"])
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(spice.SimulationError, match="fields"):
        spice.read_table(path, ["time", "v(a)"])
    with pytest.raises(spice.SimulationError, match="lacks"):
        spice.read_table(path, ["time", "v(c)"])
    with pytest.raises(spice.SimulationError, match="no waveform"):
        spice.read_table(tmp_path / "none.txt", ["time"])


def test_retry_tightens_only_on_timestep_stop():
    tried = []

    def runner(deck, folder, name):
        tried.append(deck)
        if deck != "deck 0.0002":
            raise spice.SimulationError("ngspice reported 'doAnalyses: TRAN:  Timestep too small; ...'")
        return "done"

    text, reltol = spice.run_with_retry(lambda tolerance: f"deck {tolerance:g}", "x", "ramp",
                                        runner=runner)
    assert (text, reltol) == ("done", 2e-4)
    assert tried == ["deck 0.001", "deck 0.0005", "deck 0.0002"]


def test_retry_gives_up_and_passes_other_errors():
    def stuck(deck, folder, name):
        raise spice.SimulationError("Timestep too small")

    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run_with_retry(lambda tolerance: "deck", "x", "ramp", runner=stuck)

    tried = []

    def broken(deck, folder, name):
        tried.append(deck)
        raise spice.SimulationError("ngspice exited 1")

    with pytest.raises(spice.SimulationError, match="exited"):
        spice.run_with_retry(lambda tolerance: "deck", "x", "ramp", runner=broken)
    assert len(tried) == 1


def test_run_reports_the_timestep_stop(tmp_path, monkeypatch):
    # a deck that stops with "timestep too small" must raise an error that names it
    class Result:
        returncode = 1

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("Reference value :  1e-9\\rdoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
                     "tran simulation(s) aborted\n")
        return Result()

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/bin/true")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run("* deck\n.end\n", tmp_path, "stop")


def test_printed_values_read_measure_lines_of_a_ramp_log():
    text = (spice.project_root() / "tests" / "cases" / "ramp_measures.log").read_text()
    names = ["timepoints", "Total iterations", "Rejected timepoints", "i_vdda", "i_vrefn", "v_vdda"]
    values = spice.printed_values(text, names)
    assert values["i_vdda"] == pytest.approx(-2.048388e-03)
    assert values["i_vrefn"] == pytest.approx(1.863288e-05)
    assert values["v_vdda"] == pytest.approx(1.2)
    assert values["Total iterations"] == 251923
    assert values["Rejected timepoints"] == 15512


def test_printed_values_garbled_measure_line_fails():
    good = "i_vdda              =  -2.048388e-03 from=  1.000000e-06 to=  1.380001e-05\n"
    assert spice.printed_values(good, ["i_vdda"]) == {"i_vdda": pytest.approx(-2.048388e-03)}
    for bad in ("i_vdda              =  -2.048388e-03 from=  1.000000e-06 to= junk\n",
                "i_vdda              =  failed\n",
                "i_vdda              =  -2.048388e-03 volts\n",
                "i_vdda              =  -2.04.8388e-03 from=  1.000000e-06 to=  1.380001e-05\n"):
        with pytest.raises(spice.SimulationError, match="i_vdda"):
            spice.printed_values(bad, ["i_vdda"])


def test_pacer_times_cover_each_edge_and_the_supply_ramp():
    period = 100e-9
    times = spice.pacer_times(2 * period, period)
    assert times == sorted(times)
    assert len(set(round(when * 1e15) for when in times)) == len(times)
    # the supply ramp is paced from the start
    assert times[0] == pytest.approx(spice.PACE_SPACING)
    assert any(abs(when - 20e-9) < spice.PACE_SPACING for when in times)
    # every clock edge gets breakpoints from PACE_START to PACE_STOP after it, none later
    for edge in (period / 2, period, 1.5 * period):
        near = [when - edge for when in times if edge <= when < edge + period / 2]
        assert near[0] == pytest.approx(spice.PACE_START)
        assert max(near) <= spice.PACE_STOP + 1e-15
        steps = [b - a for a, b in zip(near, near[1:])]
        assert steps == pytest.approx([spice.PACE_SPACING] * len(steps))
    assert max(times) < 2 * period


def test_pacer_source_is_one_pwl_on_its_own_node():
    period = 100e-9
    text = spice.pacer_source(period, period)
    lines = text.splitlines()
    assert lines[0] == "vpace pace 0 pwl(0 0"
    assert lines[-1] == "rpace pace 0 1meg"
    assert lines[-2].endswith(")")
    values = [float(word) for line in lines[1:-1] for word in line.lstrip("+ ").rstrip(")").split()]
    assert values[1::2] == [0.0] * (len(values) // 2)
    assert values[0::2] == pytest.approx(spice.pacer_times(period, period))
