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
    step = levels.TRIM_CODE_STEP
    assert trim.choose_code(0.0) == 8
    assert trim.choose_code(3 * step) == 5
    assert trim.choose_code(-3 * step) == 11
    assert trim.choose_code(2.4 * step) == 6
    assert trim.choose_code(-2.6 * step) == 11


def test_code_clamps_at_both_ends():
    assert trim.choose_code(20 * levels.TRIM_CODE_STEP) == 0
    assert trim.choose_code(-20 * levels.TRIM_CODE_STEP) == 15


def test_code_picked_with_the_measured_step():
    # -1 % is 4.1 measured steps but 4.6 drawn ones, which would trim to +0.22 %
    assert trim.choose_code(-0.010) == 12
    assert abs(trim.expected_error(-0.010, trim.choose_code(-0.010))) < 0.0005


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
    step = levels.TRIM_CODE_STEP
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
    step = levels.TRIM_CODE_STEP
    result, decks = fake_search(monkeypatch, tmp_path, {8: -2.2 * step, 10: 0.1 * step})
    assert len(decks) == len(set(decks)) == 2
    assert decks[1].startswith("* stage-1 trim bench at code 10")
    assert result["code"] == 10
    assert result["untrimmed"] == pytest.approx(-2.2 * step)
    assert result["trimmed"] == pytest.approx(0.1 * step)


# Bank weights from one run through several codes

WEIGHTS = [0.0021, 0.0044, 0.0086, 0.0175]


def errors_from(weights, base=-0.017, codes=trim.WEIGHT_CODES):
    return {code: base + sum(w * b for w, b in zip(weights, trim.code_bits(code))) for code in codes}


def test_bit_weights_known_answer():
    weights, base, departure = trim.bit_weights(errors_from(WEIGHTS))
    print("weights", weights, "base", base)
    assert weights == pytest.approx(WEIGHTS, abs=1e-12)
    assert base == pytest.approx(-0.017, abs=1e-12)
    assert departure < 1e-12


def test_bit_weights_see_a_factor_of_two_and_a_sign():
    doubled = trim.bit_weights(errors_from([2 * w for w in WEIGHTS]))[0]
    assert doubled == pytest.approx([2 * w for w in WEIGHTS], abs=1e-12)
    flipped = trim.bit_weights(errors_from([WEIGHTS[0], -WEIGHTS[1], WEIGHTS[2], WEIGHTS[3]]))[0]
    assert flipped[1] == pytest.approx(-WEIGHTS[1], abs=1e-12)


def test_bit_weights_report_a_code_off_the_superposition():
    errors = errors_from(WEIGHTS, codes=trim.WEIGHT_CODES + (7, 15))
    errors[7] += 0.0007
    _, _, departure = trim.bit_weights(errors)
    print(f"departure {departure}")
    assert 0.0002 < departure < 0.0007


def test_bit_weights_need_every_bit():
    with pytest.raises(TrimError, match="at least 5"):
        trim.bit_weights(errors_from(WEIGHTS, codes=(8, 9, 10, 12)))
    with pytest.raises(TrimError, match="every bit"):
        trim.bit_weights(errors_from(WEIGHTS, codes=(8, 9, 10, 11, 0)))


def test_steps_of_a_binary_bank_are_equal():
    step = levels.TRIM_STEP
    steps = trim.code_steps([step * 2 ** bit for bit in range(4)])
    assert len(steps) == 15
    assert steps == pytest.approx([step] * 15)
    assert trim.binary_shares([step * 2 ** bit for bit in range(4)]) == pytest.approx([step] * 4)


def test_steps_follow_each_bit():
    steps = trim.code_steps(WEIGHTS)
    assert steps[0] == pytest.approx(WEIGHTS[0])
    assert steps[1] == pytest.approx(WEIGHTS[1] - WEIGHTS[0])
    assert steps[7] == pytest.approx(WEIGHTS[3] - WEIGHTS[2] - WEIGHTS[1] - WEIGHTS[0])
    assert steps[8] == pytest.approx(WEIGHTS[0])
    with pytest.raises(TrimError):
        trim.code_steps(WEIGHTS[:3])


@pytest.mark.parametrize("weights, low, high", [
    # smallest step last (7 to 8), largest first (0 to 1)
    ([0.0030, 0.0050, 0.0090, 0.0170], 0.0, 0.0030),
    # smallest step first, largest later (1 to 2, 3 to 4, 7 to 8)
    ([0.0010, 0.0030, 0.0060, 0.0120], 0.0010, 0.0020),
    # a falling step
    ([0.0022, 0.0044, 0.0110, 0.0170], 0.0170 - 0.0110 - 0.0044 - 0.0022, 0.0110 - 0.0066)])
def test_step_figures_pick_the_smallest_and_largest(weights, low, high):
    found = trim.step_figures(weights)
    print("steps", trim.code_steps(weights), "figures", found)
    assert found == (pytest.approx(low, abs=1e-12), pytest.approx(high, abs=1e-12))


def test_trim_change_between_codes():
    assert trim.trim_change(WEIGHTS, 9, 8) == pytest.approx(WEIGHTS[0])
    assert trim.trim_change(WEIGHTS, 7, 8) == pytest.approx(sum(WEIGHTS[:3]) - WEIGHTS[3])
    assert trim.trim_change(WEIGHTS, 8, 8) == 0


def test_weight_schedule_gives_every_pair_the_same_input_before_it():
    schedule = trim.weight_schedule((9, 10, 12, 0, 8))
    start = trim.STARTUP_CYCLES
    held = trim.CYCLES_PER_POINT
    assert held == 2
    assert len(schedule) == start + held * (2 * 5 + 2)
    assert schedule[start - 1] == (9, trim.PAIR[1])
    for index, code in enumerate((9, 10, 12, 0, 8)):
        cycle = start + 2 * held * index
        assert schedule[cycle:cycle + 2 * held] == [(code, trim.PAIR[0])] * held + [(code, trim.PAIR[1])] * held
        assert schedule[cycle - 1][1] == trim.PAIR[1]
    assert schedule[-2 * held:] == [(8, trim.SLOPE_POINTS[0])] * held + [(8, trim.SLOPE_POINTS[1])] * held
    # each point is read in its last cycle
    reads = trim.read_cycles((9, 10, 12, 0, 8))
    assert reads == [start + held * (index + 1) - 1 for index in range(12)]
    assert trim.PAIR == (trim.TRANSITION - 0.060, trim.TRANSITION + 0.060)
    with pytest.raises(TrimError):
        trim.weight_schedule((8, 9, 8, 12, 0))
    with pytest.raises(TrimError):
        trim.weight_schedule((8, 16))


def test_weights_deck_changes_code_in_sampling_and_input_in_amplifying():
    deck = trim.weights_deck("* header", "cells.spice", (9, 10, 12, 0, 8))
    period = levels.PERIOD
    first_change = trim.STARTUP_CYCLES + 2 * trim.CYCLES_PER_POINT
    line = next(line for line in deck.splitlines() if line.startswith("vtrim1 "))
    print(line)
    # code 9 to 10: bit 1 rises early in the sampling phase of code 10's first cycle
    assert f"{first_change * period + trim.CODE_CHANGE_AT:.6e} 0 " in line
    assert f"{first_change * period + trim.CODE_CHANGE_AT + 1e-9:.6e} {{vdd}}" in line
    line = next(line for line in deck.splitlines() if line.startswith("vinp "))
    # the first pair follows the start-up on its upper point, its lower point set at 0.75
    # of the cycle before
    assert line.startswith(f"vinp vinp_src 0 pwl(0.000000e+00 {levels.VCM + trim.PAIR[1] / 2:.6f} "
                           f"{(trim.STARTUP_CYCLES - 1 + 0.75) * period:.6e} "
                           f"{levels.VCM + trim.PAIR[1] / 2:.6f} "
                           f"{(trim.STARTUP_CYCLES - 1 + 0.75) * period + 1e-9:.6e} "
                           f"{levels.VCM + trim.PAIR[0] / 2:.6f}")
    line = next(line for line in deck.splitlines() if line.startswith("vinn "))
    assert f"{levels.VCM - trim.PAIR[0] / 2:.6f}" in line
    assert "wrdata weights.txt" in deck and "rusage totiter" in deck


def stage_points(errors, factor=-0.0003, offset=-0.0005, codes=trim.WEIGHT_CODES):
    """Points of a flip-around stage whose gain error at each code is ERRORS[code]."""
    schedule = trim.weight_schedule(codes)
    found = {code: [] for code in codes}
    for code, vin in (schedule[cycle] for cycle in trim.read_cycles(codes)):
        step = levels.VREF * (1 + errors[code])
        decision = 0 if vin < trim.TRANSITION else 1
        residue = (1 + factor + step / levels.VREF) * vin - step * decision + offset
        found[code].append(Point(vin, residue, decision))
    return found


def test_code_errors_known_answer():
    errors = errors_from(WEIGHTS)
    found, factor, rms = trim.code_errors(stage_points(errors))
    print({code: round(value * 100, 5) for code, value in found.items()}, factor, rms)
    assert found == pytest.approx(errors, abs=1e-12)
    assert factor == pytest.approx(-0.0003, abs=1e-12)
    assert rms < 1e-12


def test_code_errors_see_a_factor_of_two_and_a_sign():
    errors = errors_from(WEIGHTS)
    doubled = {code: 2 * value for code, value in errors.items()}
    assert trim.code_errors(stage_points(doubled))[0] == pytest.approx(doubled, abs=1e-12)
    flipped = {code: -value for code, value in errors.items()}
    assert trim.code_errors(stage_points(flipped))[0] == pytest.approx(flipped, abs=1e-12)


@pytest.mark.parametrize("code, index, wrong", [(9, 0, 1), (12, 1, 0), (8, 2, 1), (8, 3, -1)])
def test_code_errors_name_a_point_on_the_wrong_side(code, index, wrong):
    found = stage_points(errors_from(WEIGHTS))
    point = found[code][index]
    found[code][index] = Point(point.vin, point.residue, wrong)
    with pytest.raises(TrimError, match=f"code {code} point {index} "):
        trim.code_errors(found)


def test_code_errors_need_a_slope():
    found = stage_points(errors_from(WEIGHTS))
    found[8] = found[8][:2]
    with pytest.raises(TrimError, match="slope"):
        trim.code_errors(found)


def weights_table(errors, codes=trim.WEIGHT_CODES, vdd=1.2, skip=None):
    """Record of the weights run of an ideal stage whose gain error at each code is ERRORS[code]."""
    period = levels.PERIOD
    schedule = trim.weight_schedule(codes)
    table = {name: [] for name in trim.WEIGHT_COLUMNS}
    for cycle, (code, vin) in enumerate(schedule):
        made = points_for(errors[code])
        point = next(p for p in made if abs(p.vin - vin) < 1e-12)
        high, low = (vdd, vdd) if point.decision == 1 else (0.0, vdd)
        fall = (cycle + 1) * period - 1e-9
        for when, p2e in ((cycle * period + 1e-9, vdd), (fall - 0.1e-9, vdd), (fall + 0.1e-9, 0.0),
                          (fall + 0.5e-9, 0.0)):
            if cycle == skip and p2e == 0.0:
                p2e = vdd
            table["time"].append(when)
            table["v(xdut.p2e)"].append(p2e)
            table["v(outp)"].append(0.6 + point.residue / 2)
            table["v(outn)"].append(0.6 - point.residue / 2)
            table["v(qh)"].append(high)
            table["v(ql)"].append(low)
    return table


def test_read_code_points_gives_the_weights_of_a_known_bank():
    errors = errors_from(WEIGHTS)
    found = trim.read_code_points(weights_table(errors), 1.2)
    measured = trim.code_errors(found)[0]
    print({code: round(value * 100, 4) for code, value in measured.items()})
    assert measured == pytest.approx(errors, abs=1e-9)
    assert trim.bit_weights(measured)[0] == pytest.approx(WEIGHTS, abs=1e-9)


def test_read_code_points_missing_edge_names_the_code_and_point():
    errors = errors_from(WEIGHTS)
    # the last cycle of the run reads code 8's fourth point
    cycle = trim.read_cycles()[-1]
    assert cycle == len(trim.weight_schedule()) - 1
    with pytest.raises(TrimError, match="code 8 point 3"):
        trim.read_code_points(weights_table(errors, skip=cycle), 1.2)


def test_read_code_points_wrong_decision_fails_through_the_gap():
    errors = errors_from(WEIGHTS)
    table = weights_table(errors)
    found = trim.read_code_points(table, 1.2)
    found[12][1] = Point(found[12][1].vin, found[12][1].residue, 0)
    with pytest.raises(TrimError, match="code 12 point 1 "):
        trim.code_errors(found)


def test_garbled_weights_table_fails(tmp_path):
    path = tmp_path / "weights.txt"
    path.write_text(" ".join(trim.WEIGHT_COLUMNS) + "\n1e-9 0.6 0.6 0 1.2 1.2\n2e-9 0.6 x 0 1.2 1.2\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(path, trim.WEIGHT_COLUMNS)
    path.write_text("time v(outp)\n1e-9 0.6\n2e-9 0.6\n")
    with pytest.raises(spice.SimulationError, match="lacks"):
        spice.read_table(path, trim.WEIGHT_COLUMNS)
