"""The front run of the model bench: trim weights, then stages 1 and 2 at code 8."""

import pytest

from numpipetrim import levels, model_runs, trim
from numpipetrim.model_runs import ParameterError

PERIOD = levels.PERIOD
VDD = 1.2
NS = 1e-9
# A gain error for every code of the weights schedule
ERRORS = {9: 0.0007, 10: 0.0033, 12: 0.0080, 0: -0.0213, 8: -0.0017}
FACTOR = -0.0003
OFFSET = -0.0005
MEMORY = 0.004
SETTLING1 = 0.0012
STAGE2 = {"gain": 1.9985, "step": 0.3994, "offset": 0.0007}
SETTLING2 = 0.0021


def decision(x, vref=levels.VREF):
    return 1 if x > vref / 4 else (-1 if x < -vref / 4 else 0)


def settled1(code, x, previous, with_memory):
    """Settled stage-1 residue of a flip-around stage at CODE with the errors above."""
    step = levels.VREF * (1 + ERRORS[code])
    memory = MEMORY * previous if with_memory else 0.0
    return (1 + FACTOR + step / levels.VREF) * x - step * decision(x) + OFFSET + memory


def settled2(x):
    return STAGE2["gain"] * x - STAGE2["step"] * decision(x) + STAGE2["offset"]


def front_table(codes=trim.WEIGHT_CODES):
    """Record of the front run of an ideal stage 1 and stage 2 with known errors.

    p2 (stage 1 amplifies) rises at half a cycle and p2e falls 1 ns before the cycle ends;
    p1 (stage 2 amplifies) rises 1 ns after it and p1e falls 1 ns before the half cycle.
    The stage points carry memory and settle from the previous output; the weights points,
    held two cycles, do neither, as the weights fit takes them.
    """
    rows, first, long_cycle = model_runs.front_schedule(codes)
    events = []  # (time, name, value): each signal holds its value until the next event

    def level(name, start, stop):
        events.append((start, name, VDD))
        events.append((stop, name, 0.0))

    out = []  # (time, differential output) at each instant that is read, and around it
    previous = 0.0
    for cycle, (code, x) in enumerate(rows):
        start = cycle * PERIOD
        long = cycle == long_cycle
        p2_stop = start + (2.0 if long else 1.0) * PERIOD - NS
        p1_start = p2_stop + 2 * NS
        p1_stop = start + (3.5 if long else 1.5) * PERIOD - NS
        for name in ("v(xdut.p2)", "v(xdut.p2e)"):
            level(name, start + 0.5 * PERIOD, p2_stop)
        for name in ("v(xdut.p1)", "v(xdut.p1e)"):
            level(name, p1_start, p1_stop)
        stage_point = cycle >= first
        final1 = settled1(code, x, previous, stage_point)
        error1 = SETTLING1 if stage_point else 0.0
        nominal1 = final1 + error1 * (previous - final1)
        final2 = settled2(final1 if long else nominal1)
        input2 = final1 if long else nominal1
        nominal2 = final2 + SETTLING2 * (input2 - final2)
        out.append((start + 0.5 * PERIOD - 0.2 * NS, previous))
        out.append((start + PERIOD - 1.2 * NS, nominal1))
        if long:
            out.append((start + 2 * PERIOD - 1.2 * NS, final1))
            out.append((start + 2.5 * PERIOD - 1.2 * NS, nominal2))
            out.append((start + 3.5 * PERIOD - 1.2 * NS, final2))
            events.append((start + 0.5 * PERIOD, "d1", decision(x)))
            events.append((p1_start, "d2", decision(final1)))
            break
        out.append((start + 1.5 * PERIOD - 1.2 * NS, nominal2))
        events.append((start + 0.5 * PERIOD, "d1", decision(x)))
        events.append((p1_start, "d2", decision(input2)))
        previous = nominal2

    # sample every signal just before and after each event and at each read instant
    instants = sorted({t for t, _, _ in events} | {t for t, _ in out})
    times = sorted({0.0} | {t + d for t in instants for d in (-0.05 * NS, 0.05 * NS)}
                   | {t for t, _ in out})
    state = {"v(xdut.p2)": 0.0, "v(xdut.p2e)": 0.0, "v(xdut.p1)": 0.0, "v(xdut.p1e)": 0.0,
             "d1": 0, "d2": 0}
    table = {name: [] for name in model_runs.FRONT_COLUMNS}
    ordered = sorted(events)
    index = 0
    reads = sorted(out)
    for when in times:
        while index < len(ordered) and ordered[index][0] <= when:
            state[ordered[index][1]] = ordered[index][2]
            index += 1
        # the output at WHEN: the value of the next read instant at or after it
        value = next((v for t, v in reads if t >= when - 1e-15), reads[-1][1])
        table["time"].append(when)
        table["v(outp)"].append(0.6 + value / 2)
        table["v(outn)"].append(0.6 - value / 2)
        for high, low, name in (("v(qh)", "v(ql)", "d1"), ("v(xdut.q2h)", "v(xdut.q2l)", "d2")):
            table[high].append(VDD if state[name] == 1 else 0.0)
            table[low].append(0.0 if state[name] == -1 else VDD)
        for name in ("v(xdut.p2)", "v(xdut.p2e)", "v(xdut.p1)", "v(xdut.p1e)"):
            table[name].append(state[name])
    return table


def test_front_schedule_is_the_weights_schedule_then_the_stage_points_at_code_8():
    rows, first, long_cycle = model_runs.front_schedule()
    assert rows[:first] == trim.weight_schedule()
    assert first == trim.STARTUP_CYCLES + 2 * 12
    assert long_cycle == first + len(model_runs.STAGE12_INPUTS)
    assert [vin for _, vin in rows[first:long_cycle]] == list(model_runs.STAGE12_INPUTS)
    assert {code for code, _ in rows[first:]} == {8}
    assert rows[long_cycle][1] == model_runs.SETTLE_INPUT
    with pytest.raises(ParameterError, match="code 8"):
        model_runs.front_schedule((8, 9, 10, 12, 0))


def test_front_deck_steps_the_code_and_lengthens_the_settling_phase():
    deck = model_runs.front_deck("* header", "cells.spice")
    rows, first, long_cycle = model_runs.front_schedule()
    # code 8 to 8 after code 0: bit 3 rises in the sampling phase of code 8's first cycle
    change = rows.index((8, trim.PAIR[0]))
    line = next(line for line in deck.splitlines() if line.startswith("vtrim3 "))
    assert f"{change * PERIOD + trim.CODE_CHANGE_AT + 1e-9:.6e} {{vdd}}" in line
    line = next(line for line in deck.splitlines() if line.startswith("vdrop "))
    assert f"{(long_cycle + 1) * PERIOD:.4e}" in line
    line = next(line for line in deck.splitlines() if line.startswith("vinp "))
    # the first stage point is set at 0.75 of the cycle before it
    value = levels.VCM + model_runs.STAGE12_INPUTS[0] / 2
    assert f"{(first - 1 + 0.75) * PERIOD + 1e-9:.6e} {value:.6f}" in line
    assert "rusage totiter" in deck and "wrdata front.txt" in deck


def test_front_figures_give_the_known_stages_and_weights():
    found = model_runs.front_figures(front_table(), VDD)
    assert found["weights"]["errors"] == pytest.approx(ERRORS, abs=1e-9)
    assert found["trim_gap_error"] == pytest.approx(ERRORS[8], abs=1e-9)
    assert [point.vin for point in found["trim_points"]] == pytest.approx(list(trim.POINTS))
    stage1 = found[1]
    step8 = levels.VREF * (1 + ERRORS[8])
    print(stage1, found[2])
    assert stage1["gain"] == pytest.approx(1 + FACTOR + step8 / levels.VREF, abs=1e-7)
    assert stage1["step"] == pytest.approx(step8, abs=1e-7)
    assert stage1["offset"] == pytest.approx(OFFSET, abs=1e-7)
    assert stage1["memory"] == pytest.approx(MEMORY, abs=1e-7)
    assert stage1["settling"] == pytest.approx(SETTLING1, abs=1e-9)
    stage2 = found[2]
    assert stage2["gain"] == pytest.approx(STAGE2["gain"], abs=1e-7)
    assert stage2["step"] == pytest.approx(STAGE2["step"], abs=1e-7)
    assert stage2["settling"] == pytest.approx(SETTLING2, abs=1e-9)


def test_front_figures_fail_on_a_missing_phase_end():
    table = front_table()
    # hold p2e high through the end of the first stage point
    _, first, _ = model_runs.front_schedule()
    fall = (first + 1) * PERIOD - NS
    rise = fall + NS + 0.5 * PERIOD
    table["v(xdut.p2e)"] = [VDD if fall - 0.1 * NS < t < rise + 0.1 * NS else v
                            for t, v in zip(table["time"], table["v(xdut.p2e)"])]
    with pytest.raises(ParameterError, match="falls of p2e"):
        model_runs.front_figures(table, VDD)


def test_trim_points_need_all_four_at_code_8():
    found = model_runs.front_figures(front_table(), VDD)["weights"]["found"]
    found[8] = found[8][:3]
    with pytest.raises(ParameterError, match="trim points"):
        model_runs.trim_points(found)
