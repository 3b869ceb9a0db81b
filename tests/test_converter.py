"""Ramp judgement: ideal codes, worst error, power and transistor count."""

import math

import pytest

from numpipetrim import converter, levels


def test_ideal_code_known_values():
    lsb = levels.LSB
    assert converter.ideal_code(0.0) == 128
    assert converter.ideal_code(-lsb / 2) == 127
    assert converter.ideal_code(-0.4 + 0.5 * lsb) == 0
    assert converter.ideal_code(0.4 - 0.5 * lsb) == 255
    assert converter.ideal_code(0.1) == 160
    assert converter.ideal_code(-0.1) == 96


def test_ideal_code_clips_both_ends():
    assert converter.ideal_code(-0.5) == 0
    assert converter.ideal_code(0.5) == 255


def test_worst_error_in_both_orders():
    assert converter.worst_error([10, 20, 33], [10, 21, 30]) == (3, 2)
    assert converter.worst_error([33, 20, 10], [30, 21, 10]) == (3, 0)
    assert converter.worst_error([5, 9], [7, 9]) == (2, 0)


def test_worst_error_length_mismatch_fails():
    with pytest.raises(converter.RampError):
        converter.worst_error([1, 2], [1])
    with pytest.raises(converter.RampError):
        converter.worst_error([], [])


def test_power_counts_every_source():
    values = {f"v_{name}": 1.2 for name in converter.SOURCES}
    values.update({f"i_{name}": 0.0 for name in converter.SOURCES})
    values["i_vdda"] = -2e-3
    values["i_vrefn"] = 1e-4
    assert converter.power_mw(values) == pytest.approx(2.4 + 0.12)


def test_power_missing_source_fails():
    with pytest.raises(KeyError):
        converter.power_mw({"v_vdda": 1.2, "i_vdda": -1e-3})


def test_transistor_count_expands_hierarchy():
    cells = """.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XC1 y vss cap_cmim w=9u l=9u
.ends
.subckt buf a y vdd vss scale=1
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
.ends
"""
    top = """.subckt top a y vdd vss
x1 a m vdd vss buf scale=2
x2 m y vdd vss inv
.ends top
"""
    assert converter.transistor_count([cells, top], "top") == 6
    assert converter.transistor_count([cells, top], "buf") == 4
    with pytest.raises(converter.RampError):
        converter.transistor_count([cells], "top")


def synthetic_record(code_of, vdd=1.2, valid_from=0.0, mid_bit=None):
    """Records whose p1e falls at 0.475 of each cycle and whose output carries CODE_OF(sample)."""
    period = levels.PERIOD
    cycles = converter.STARTUP_CYCLES + converter.SAMPLES + converter.LATENCY + 1
    step = period / 20
    analog = {name: [] for name in ["time", "v(vinp_src)", "v(vinn_src)", "v(xdut.p1e)"]}
    logic = {name: [] for name in converter.LOGIC_COLUMNS}
    for index in range(cycles * 20):
        time = index * step
        cycle, phase = divmod(index, 20)
        sample = cycle - converter.STARTUP_CYCLES - converter.LATENCY
        code = code_of(sample) if 0 <= sample < converter.SAMPLES else 0
        vin = -0.4 + 0.8 * time / (cycles * period)
        analog["time"].append(time)
        analog["v(vinp_src)"].append(0.6 + vin / 2)
        analog["v(vinn_src)"].append(0.6 - vin / 2)
        analog["v(xdut.p1e)"].append(vdd if phase < 10 else 0.0)
        logic["time"].append(time)
        logic["v(valid)"].append(vdd if time >= valid_from else 0.0)
        for bit in range(8):
            level = vdd * ((code >> bit) & 1)
            if mid_bit == bit and sample == 5:
                level = vdd / 2
            logic[f"v(d{bit})"].append(level)
    return analog, logic


def test_read_codes_known_answer():
    analog, logic = synthetic_record(lambda sample: (3 * sample + 1) % 256)
    samples = converter.read_codes(analog, logic, 1.2)
    assert len(samples) == converter.SAMPLES
    assert [code for _, code in samples] == [(3 * n + 1) % 256 for n in range(converter.SAMPLES)]
    cycles = converter.STARTUP_CYCLES + converter.SAMPLES + converter.LATENCY + 1
    # p1e falls between the points at 0.45 and 0.50 of the cycle
    instant = (converter.STARTUP_CYCLES + 0.475) * levels.PERIOD
    assert samples[0][0] == pytest.approx(-0.4 + 0.8 * instant / (cycles * levels.PERIOD), abs=1e-6)


def test_read_codes_half_level_bit_fails():
    analog, logic = synthetic_record(lambda sample: 255, mid_bit=3)
    with pytest.raises(converter.RampError, match="sample 5: output bit 3"):
        converter.read_codes(analog, logic, 1.2)


def test_read_codes_invalid_output_fails():
    analog, logic = synthetic_record(lambda sample: 7, valid_from=1e-3)
    with pytest.raises(converter.RampError, match="valid is low"):
        converter.read_codes(analog, logic, 1.2)


def test_digital_pwl_edges_in_order():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    value = [0.0, 1.2, 1.2, 0.0, 0.0]
    rows = [float(word) for word in converter.digital_pwl(time, value, 1.2, edge=1e-10).split()]
    pairs = list(zip(rows[0::2], rows[1::2]))
    # rises through 0.6 V at 0.5 ns and falls at 2.5 ns
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == pytest.approx((0.45e-9, 0.0))
    assert pairs[2] == pytest.approx((0.55e-9, 1.2))
    assert pairs[3] == pytest.approx((2.45e-9, 1.2))
    assert pairs[4] == pytest.approx((2.55e-9, 0.0))
    assert len(pairs) == 5


def test_digital_pwl_starts_high():
    rows = converter.digital_pwl([0.0, 1e-9], [1.2, 1.2], 1.2).split()
    assert rows == ["0.000000e+00", "1.2"]


def test_sample_levels_sit_at_code_centres():
    lsb = levels.LSB
    steps = converter.sample_levels()
    assert len(steps) == converter.SAMPLES
    assert steps[0] == pytest.approx(-0.4 + 1.5 * lsb, abs=1e-9)
    assert steps[-1] == pytest.approx(0.4 - 0.5 * lsb, abs=1e-9)
    for index, vin in enumerate(steps):
        assert converter.ideal_code(vin) == 2 * index + 1
        position = (vin + 0.4) / lsb - converter.ideal_code(vin)
        assert position == pytest.approx(0.5, abs=0.05)


def test_input_staircase_is_flat_through_each_sampling_phase():
    rows = [float(word) for word in converter.input_pwl(1).split()]
    times, values = rows[0::2], rows[1::2]
    steps = converter.sample_levels()
    for index in (0, 1, 64, converter.SAMPLES - 1):
        # stage 1 samples at the fall of p1e, half a period into the cycle
        when = (converter.STARTUP_CYCLES + index + 0.5) * levels.PERIOD
        level = next(value for time, value in zip(reversed(times), reversed(values)) if time <= when)
        assert level == pytest.approx(levels.VCM + steps[index] / 2, abs=1e-6)
    # each step lands in the amplifying phase, well away from the sampling instant
    for time in times[1:]:
        assert 0.6 < (time / levels.PERIOD) % 1 < 0.9


def test_centred_samples_pass_and_half_lsb_shift_fails():
    samples = [(vin, 0) for vin in converter.sample_levels()]
    converter.check_centred(samples)
    converter.check_centred([(vin + 0.04 * levels.LSB, code) for vin, code in samples])
    for shift in (0.5, -0.5):
        shifted = list(samples)
        shifted[7] = (samples[7][0] + shift * levels.LSB, 0)
        with pytest.raises(converter.RampError, match="sample 7"):
            converter.check_centred(shifted)


def test_centred_check_needs_every_sample():
    samples = [(vin, 0) for vin in converter.sample_levels()]
    with pytest.raises(converter.RampError, match="127 samples"):
        converter.check_centred(samples[:-1])


def logic_wave(times, edges, vdd=1.2, ramp=20e-12):
    """Samples of a logic signal that starts low and toggles at EDGES (crossing times)."""
    values = []
    for when in times:
        level = 0.0
        for count, edge in enumerate(edges):
            share = min(1.0, max(0.0, (when - edge + ramp / 2) / ramp))
            if share == 0.0:
                break
            high = count % 2 == 0
            level = vdd * share if high else vdd * (1 - share)
        values.append(level)
    return values


def decision_record(raw_edges, cycles=13, period=100e-9):
    clock = [edge for cycle in range(cycles) for edge in (cycle * period + 1e-9, cycle * period + 51e-9)]
    points = {round(step * 0.5e-9, 15) for step in range(int(cycles * period / 0.5e-9))}
    for edge in clock + [edge for edges in raw_edges.values() for edge in edges]:
        points.update({edge - 10e-12, edge + 10e-12})
    times = sorted(points)
    analog = {"time": times, "v(clk)": logic_wave(times, clock)}
    for bit in range(15):
        analog[f"v(raw{bit})"] = logic_wave(times, raw_edges.get(bit, []))
    return analog


def test_decision_delays_known_answer():
    # bit 0 (stage 1) after a fall, bit 2 (stage 2) after two rises, bit 13 (flash) after a fall
    analog = decision_record({0: [1152e-9], 2: [1101.5e-9, 1201.7e-9], 13: [1151.4e-9],
                              4: [500.3e-9]})
    delays = converter.decision_delays(analog, 1.2)
    assert sorted(round(value * 1e9, 2) for value in delays["fall"]) == [0.4, 1.0]
    assert sorted(round(value * 1e9, 2) for value in delays["rise"]) == [0.5, 0.7]


def test_strobe_edges_by_stage():
    assert [converter.strobe_edge(bit) for bit in (0, 1, 2, 3, 10, 11, 12, 14)] == \
        ["fall", "fall", "rise", "rise", "rise", "rise", "fall", "fall"]
    with pytest.raises(converter.RampError):
        converter.strobe_edge(15)


def test_decision_delays_without_edges_fail():
    with pytest.raises(converter.RampError):
        converter.decision_delays(decision_record({0: [1152e-9]}), 1.2)
    with pytest.raises(converter.RampError):
        converter.decision_delays(decision_record({0: [351e-9], 2: [401.5e-9]}, cycles=5), 1.2)


def stage_record(raw_of, residue_of, vdd=1.2, mid_bit=None, drop_p2e=None):
    """Record whose raw bits hold RAW_OF(sample) from each stage's strobe, and whose OTA A
    outputs carry RESIDUE_OF(sample) through the sample's amplifying phase."""
    period = levels.PERIOD
    cycles = converter.STARTUP_CYCLES + converter.SAMPLES + converter.LATENCY + 1
    step = period / 20
    names = ["time", "v(xdut.p1e)", "v(xdut.p2e)", "v(xdut.outap)", "v(xdut.outan)"]
    analog = {name: [] for name in names + [f"v(raw{bit})" for bit in range(15)]}
    for index in range(cycles * 20):
        time = index * step
        cycle, phase = divmod(index, 20)
        sample = cycle - converter.STARTUP_CYCLES
        residue = residue_of(sample) if 0 <= sample < converter.SAMPLES else 0.0
        analog["time"].append(time)
        analog["v(xdut.p1e)"].append(vdd if phase < 10 else 0.0)
        high = 10 <= phase < 19 and sample != drop_p2e
        analog["v(xdut.p2e)"].append(vdd if high else 0.0)
        analog["v(xdut.outap)"].append(0.6 + residue / 2)
        analog["v(xdut.outan)"].append(0.6 - residue / 2)
        for group, bits in enumerate(converter.STAGE_BITS):
            # stage 1 strobes at 0.475 of the sample's cycle, each later group half a cycle on
            held = math.floor(time / period - 0.475 - group / 2 - 0.02) - converter.STARTUP_CYCLES
            raw = raw_of(held) if 0 <= held < converter.SAMPLES else 0
            for bit in bits:
                level = vdd * (raw >> bit & 1)
                if bit == mid_bit and held == 3:
                    level = vdd / 2
                analog[f"v(raw{bit})"].append(level)
    return analog


def pattern(sample):
    return (sample * 2654435761 + 12345) % 2 ** 15


def test_read_stages_known_answer():
    analog = stage_record(pattern, lambda sample: 0.001 * sample - 0.05)
    rows = converter.read_stages(analog, 1.2)
    assert len(rows) == converter.SAMPLES
    assert [row["raw"] for row in rows] == [pattern(n) for n in range(converter.SAMPLES)]
    assert [row["residue"] for row in rows] == pytest.approx(
        [0.001 * n - 0.05 for n in range(converter.SAMPLES)], abs=1e-12)


def test_read_stages_half_level_bit_fails():
    with pytest.raises(converter.RampError, match="sample 3: raw bit 9"):
        converter.read_stages(stage_record(pattern, lambda sample: 0.0, mid_bit=9), 1.2)


def test_read_stages_missing_p2e_fall_fails():
    with pytest.raises(converter.RampError, match="sample 6: found 0 falls of p2e"):
        converter.read_stages(stage_record(pattern, lambda sample: 0.0, drop_p2e=6), 1.2)
