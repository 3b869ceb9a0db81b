"""Trim procedure: gap, code and point checks against known answers."""

import pytest

from numpipetrim import levels, spice, trim
from numpipetrim.trim import Point, TrimError


def points_for(error, offset=0.0):
    """Ideal residues of a stage whose DAC step is Vref times (1 + error)."""
    gain = 2.0 * (1 + error / 2)
    made = []
    for vin in trim.POINTS:
        decision = 0 if vin < trim.TRANSITION else 1
        residue = gain * vin - decision * levels.VREF * (1 + error) + offset
        made.append(Point(vin, residue, decision))
    return made


@pytest.mark.parametrize("error", [0.0, 0.004, -0.004, 0.0123])
def test_gain_error_known(error):
    print(f"gain error {error}")
    assert trim.gain_error(points_for(error)) == pytest.approx(error, abs=1e-9)


def test_offset_does_not_move_gap():
    assert trim.gain_error(points_for(0.003, offset=0.02)) == pytest.approx(0.003, abs=1e-9)


def test_factor_of_two_is_seen():
    # a gap of twice Vref is a gain error of +100 %, and half of it -50 %
    assert trim.gain_error(points_for(1.0)) == pytest.approx(1.0)
    assert trim.gain_error(points_for(-0.5)) == pytest.approx(-0.5)


def test_code_both_signs():
    step = levels.TRIM_STEP
    assert trim.choose_code(0.0) == 8
    assert trim.choose_code(3 * step) == 5
    assert trim.choose_code(-3 * step) == 11
    assert trim.choose_code(2.4 * step) == 6
    assert trim.choose_code(-2.6 * step) == 11


def test_code_clamps_at_both_ends():
    assert trim.choose_code(20 * levels.TRIM_STEP) == 0
    assert trim.choose_code(-20 * levels.TRIM_STEP) == 15


def test_trim_step_from_kit_capacitance():
    # 2.168 fF against 983.5 fF plus 17.3 fF
    assert levels.TRIM_STEP == pytest.approx(0.002166, rel=1e-3)


@pytest.mark.parametrize("index, wrong", [(1, 1), (0, 1), (2, 0), (3, 0), (2, -1)])
def test_point_on_wrong_side_fails_and_names_it(index, wrong):
    made = points_for(0.0)
    made[index] = Point(made[index].vin, made[index].residue, wrong)
    with pytest.raises(TrimError, match=f"point {index} "):
        trim.gain_error(made)


def test_missing_point_fails():
    with pytest.raises(TrimError, match="expected 4 points"):
        trim.gain_error(points_for(0.0)[:3])


def test_swapped_points_fail():
    made = points_for(0.0)
    made[0], made[1] = made[1], made[0]
    with pytest.raises(TrimError, match="rise"):
        trim.gain_error(made)


def test_code_bits_order():
    assert trim.code_bits(8) == [0, 0, 0, 1]
    assert trim.code_bits(1) == [1, 0, 0, 0]
    with pytest.raises(TrimError):
        trim.code_bits(16)


def make_table(step_times, levels_before, vdd=1.2, residue=0.1):
    """A p2e waveform falling at STEP_TIMES, and flat residue and decision traces."""
    time, p2e = [0.0], [vdd]
    for when in step_times:
        time += [when - 1e-10, when + 1e-10, when + 5e-9]
        p2e += [vdd, 0.0, vdd]
    time.append(time[-1] + 1e-6)
    p2e.append(vdd)
    count = len(time)
    return {"time": time, "v(xdut.p2e)": p2e,
            "v(outp)": [0.6 + residue / 2] * count, "v(outn)": [0.6 - residue / 2] * count,
            "v(qh)": [levels_before[0]] * count, "v(ql)": [levels_before[1]] * count}


def test_read_points_finds_each_end():
    period = levels.PERIOD
    ends = [(trim.STARTUP_CYCLES + trim.CYCLES_PER_POINT * (index + 1)) * period + 1e-9
            for index in range(4)]
    table = make_table(ends, (0.0, 1.2))
    points = trim.read_points(table, 1.2)
    assert [point.decision for point in points] == [0, 0, 0, 0]
    assert points[0].residue == pytest.approx(0.1)


def test_read_points_missing_edge_fails():
    period = levels.PERIOD
    ends = [(trim.STARTUP_CYCLES + trim.CYCLES_PER_POINT * (index + 1)) * period + 1e-9
            for index in range(3)]
    with pytest.raises(TrimError, match="point 3"):
        trim.read_points(make_table(ends, (0.0, 1.2)), 1.2)


def test_header_rewrite(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_ss\n.temp -40\n.param vdd=1.08\n")
    text = spice.header_text(header, temp=27, vdd=1.2)
    assert ".temp 27" in text and ".param vdd=1.2" in text and "-40" not in text


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_ss\n.param vdd=1.08\n")
    with pytest.raises(spice.SimulationError):
        spice.header_text(header, temp=27, vdd=1.2)


def test_expected_error_one_step_a_code():
    step = levels.TRIM_STEP
    assert trim.expected_error(0.0, 8) == 0.0
    assert trim.expected_error(1.2 * step, 7) == pytest.approx(0.2 * step)
    assert trim.expected_error(-1.6 * step, 10) == pytest.approx(0.4 * step)
    # the chosen code leaves at most half a step
    for error in (-3.4 * step, -0.6 * step, 0.2 * step, 2.7 * step):
        assert abs(trim.expected_error(error, trim.choose_code(error))) <= step / 2 + 1e-12


def fake_search(monkeypatch, tmp_path, errors):
    """Run trim.search with ngspice replaced: each code's deck gives the points of ERRORS[code]."""
    decks = []
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt\n.temp 27\n.param vdd=1.2\n")

    def run_with_retry(make_deck, folder, name):
        decks.append(make_deck(1e-3))
        return "", 1e-3

    def read_points(table, vdd):
        code = int(decks[-1].splitlines()[0].split()[-1])
        return points_for(errors[code])

    monkeypatch.setattr(spice, "run_with_retry", run_with_retry)
    monkeypatch.setattr(spice, "read_table", lambda path, columns: {})
    monkeypatch.setattr(trim, "read_points", read_points)
    result = trim.search(header, tmp_path / "netlist.spice", tmp_path)
    print(f"decks run: {[deck.splitlines()[0] for deck in decks]}")
    return result, decks


def test_search_runs_no_deck_twice_when_code_8_is_chosen(monkeypatch, tmp_path):
    result, decks = fake_search(monkeypatch, tmp_path, {8: 0.3 * levels.TRIM_STEP})
    assert len(decks) == len(set(decks)) == 1
    assert result["code"] == 8
    assert result["trimmed"] == result["untrimmed"] == pytest.approx(0.3 * levels.TRIM_STEP)


def test_search_confirms_another_code_with_its_own_run(monkeypatch, tmp_path):
    step = levels.TRIM_STEP
    result, decks = fake_search(monkeypatch, tmp_path, {8: -2.2 * step, 10: 0.1 * step})
    assert len(decks) == len(set(decks)) == 2
    assert decks[1].startswith("* stage-1 trim bench at code 10")
    assert result["code"] == 10
    assert result["untrimmed"] == pytest.approx(-2.2 * step)
    assert result["trimmed"] == pytest.approx(0.1 * step)
