"""Model measurements, parameter file and the SystemVerilog model with known answers."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from numpipetrim import levels, model, model_runs

ROOT = Path(__file__).resolve().parent.parent


def flat_histogram(inner=20, ends=60):
    return [ends] + [inner] * 254 + [ends]


# Histogram DNL and missing codes

def test_dnl_of_a_known_histogram():
    counts = flat_histogram()
    counts[10], counts[11], counts[12] = 32, 12, 16
    values = model.dnl(counts)
    print("DNL at codes 10 to 12:", values[9:12])
    assert values[9] == pytest.approx(0.6)
    assert values[10] == pytest.approx(-0.4)
    assert values[11] == pytest.approx(-0.2)
    assert model.worst_dnl(counts) == (pytest.approx(0.6), 10)
    assert model.missing_codes(counts) == 0


@pytest.mark.parametrize("three, worst, at", [
    ((34, 10, 16), 0.7, 10), ((16, 10, 34), 0.7, 12),
    ((6, 30, 24), 0.7, 10), ((24, 30, 6), 0.7, 12)])
def test_worst_dnl_in_both_orders(three, worst, at):
    counts = flat_histogram()
    counts[10:13] = three
    print("counts", three, "worst", model.worst_dnl(counts))
    assert model.worst_dnl(counts) == (pytest.approx(worst), at)


def test_missing_codes_are_counted():
    counts = flat_histogram()
    counts[0] = 0
    counts[100], counts[101] = 0, 40
    assert model.missing_codes(counts) == 2
    assert model.dnl(counts)[99] == pytest.approx(-1.0)


def test_histogram_rejects_a_code_out_of_range():
    with pytest.raises(model.ModelError):
        model.histogram([0, 12, 256])
    with pytest.raises(model.ModelError):
        model.histogram([-1])


def test_dnl_needs_hits():
    with pytest.raises(model.ModelError):
        model.dnl([5, 0, 0, 0, 5])
    with pytest.raises(model.ModelError):
        model.dnl([1, 2])


def test_ramp_gives_the_hits_asked_for():
    inputs = model.ramp_inputs(hits_per_code=16)
    assert len(inputs) == 16 * (256 + 2 * model.RAMP_OVERRANGE_CODES)
    assert inputs[0] < -levels.FULL_SCALE / 2 and inputs[-1] > levels.FULL_SCALE / 2


# Sine figures

def tones(parts, samples=4096):
    return [sum(amplitude * math.sin(2 * math.pi * bin_ * n / samples + phase)
                for amplitude, bin_, phase in parts) for n in range(samples)]


def test_sndr_and_sfdr_of_a_known_sine():
    values = tones([(1.0, 409, 0.3), (0.01, 1000, 1.0), (0.005, 1500, 2.0)])
    sndr, sfdr = model.spectrum_figures(values, 409)
    print(f"SNDR {sndr:.3f} dB, SFDR {sfdr:.3f} dB")
    assert sndr == pytest.approx(10 * math.log10(1 / (0.01 ** 2 + 0.005 ** 2)), abs=0.1)
    assert sfdr == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(0.01, 0.002), (0.002, 0.01)])
def test_sfdr_takes_the_larger_spur_in_either_order(low, high):
    values = tones([(1.0, 409, 0.0), (low, 700, 0.5), (high, 1900, 0.7)])
    assert model.spectrum_figures(values, 409)[1] == pytest.approx(40.0, abs=0.1)


def test_spectrum_rejects_a_bad_record():
    with pytest.raises(model.ModelError):
        model.spectrum_figures([0.0] * 1000, 41)
    with pytest.raises(model.ModelError):
        model.spectrum_figures(tones([(1.0, 409, 0.0)]), 2048)
    with pytest.raises(model.ModelError):
        model.spectrum_figures([1.0] * 4096, 409)


def test_ideal_quantizer_sndr():
    codes = [min(255, max(0, math.floor((vin + 0.4) / levels.LSB))) for vin in model.sine_inputs()]
    sndr, _ = model.spectrum_figures(codes, model.SINE_CYCLES)
    print(f"ideal 8-bit quantizer at -1 dBFS: {sndr:.2f} dB")
    assert sndr == pytest.approx(6.02 * 8 + 1.76 - 1.0, abs=0.5)


# Parameter file and code file

def test_parameter_file_needs_every_name(tmp_path):
    parameters = model.ideal_parameters()
    model.write_parameters(parameters, tmp_path / "ok.txt")
    assert len((tmp_path / "ok.txt").read_text().splitlines()) == len(model.NAMES)
    del parameters["gain_3"]
    with pytest.raises(model.ModelError):
        model.write_parameters(parameters, tmp_path / "missing.txt")
    parameters = model.ideal_parameters()
    parameters["gain_7"] = 2.0
    with pytest.raises(model.ModelError):
        model.write_parameters(parameters, tmp_path / "unknown.txt")
    parameters = model.ideal_parameters()
    parameters["step_2"] = float("nan")
    with pytest.raises(model.ModelError):
        model.write_parameters(parameters, tmp_path / "nan.txt")


def test_noise_off_zeroes_the_noise(tmp_path):
    parameters = model.ideal_parameters()
    parameters["noise_1"] = 1e-4
    model.write_parameters(parameters, tmp_path / "quiet.txt", noise=False)
    assert "noise_1 0.000000000e+00" in (tmp_path / "quiet.txt").read_text()


def test_code_file_must_be_whole(tmp_path):
    (tmp_path / "codes.txt").write_text("12\n255\n0\n")
    assert model.read_codes(tmp_path / "codes.txt", 3) == [12, 255, 0]
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "codes.txt", 4)
    (tmp_path / "bad.txt").write_text("12\n2x5\n")
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "bad.txt", 2)
    (tmp_path / "big.txt").write_text("256\n")
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "big.txt", 1)
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "absent.txt", 1)


# Fits of the block runs

def test_stage_fit_recovers_known_parameters():
    inputs = [0.01, -0.3, 0.19, 0.075, -0.16, 0.35, -0.01, -0.075, 0.16, -0.12]
    decisions = [0, -1, 1, 0, -1, 1, 0, 0, 1, -1]
    previous = [0.1, -0.2, 0.05, 0.3, -0.1, 0.0, 0.2, -0.3, 0.15, -0.05]
    residues = [1.99 * x - 0.398 * d + 0.001 + 0.002 * p
                for x, d, p in zip(inputs, decisions, previous)]
    fitted = model_runs.stage_fit(inputs, decisions, residues, previous)
    assert fitted["gain"] == pytest.approx(1.99)
    assert fitted["step"] == pytest.approx(0.398)
    assert fitted["offset"] == pytest.approx(0.001)
    assert fitted["share"] == pytest.approx(0.002)
    assert fitted["rms"] < 1e-9


def test_stage_fit_needs_two_decisions():
    with pytest.raises(model_runs.ParameterError):
        model_runs.stage_fit([0.1, 0.2, 0.3, 0.4, 0.5], [0] * 5, [0.2, 0.4, 0.6, 0.8, 1.0])


def test_settling_is_taken_out_of_the_fit():
    gain, step, offset, share, error = 1.99, 0.398, 0.001, 0.002, 0.01
    fitted = {"gain": (1 - error) * gain, "step": (1 - error) * step,
              "offset": (1 - error) * offset, "share": (1 - error) * share + error, "rms": 0.0}
    result = model_runs.unsettled(fitted, error, previous_is_input=False)
    assert result["gain"] == pytest.approx(gain)
    assert result["step"] == pytest.approx(step)
    assert result["memory"] == pytest.approx(share)
    assert model_runs.settling_error(0.099, 0.1, -0.2) == pytest.approx(0.001 / 0.3)
    assert model_runs.settling_error(-0.099, -0.1, 0.2) == pytest.approx(0.001 / 0.3)
    with pytest.raises(model_runs.ParameterError):
        model_runs.settling_error(0.1, 0.1, 0.12)


def test_chain_decisions_keep_every_residue_in_range():
    inputs, decisions, long_cycle = model_runs.chain_schedule()
    for x, row in zip(inputs, decisions):
        for decision in row:
            x = 2 * x - decision * levels.VREF
            assert abs(x) <= model_runs.RESIDUE_LIMIT + 1e-12
    for stage in range(4):
        assert {row[stage] for row in decisions[model_runs.STARTUP_CYCLES:long_cycle]} == {-1, 0, 1}


def test_mim_matching_is_read_from_the_kit(tmp_path):
    coefficient, path = model_runs.mim_matching("/opt/pdk")
    print(f"MIM matching {coefficient} from {path}")
    assert coefficient == pytest.approx(0.01)
    library = tmp_path / "ihp-sg13g2" / model_runs.MIM_MATCHING_PATH
    library.parent.mkdir(parents=True)
    library.write_text(".param cap_carea_mm='agauss(1, 0.01, 3)'\n")
    with pytest.raises(model_runs.ParameterError):
        model_runs.mim_matching(tmp_path)
    with pytest.raises(model_runs.ParameterError):
        model_runs.mim_matching(tmp_path / "nokit")


def test_ratio_sigma_of_one_square():
    assert model_runs.ratio_sigma(0.01, 10.0, 1) == pytest.approx(0.001)
    assert model_runs.ratio_sigma(0.01, 9.0, 8) == pytest.approx(0.01 / 9 / math.sqrt(8))


def runs_for_signs():
    parameters = model.ideal_parameters()
    parameters["high_offset_1"] = 0.002
    parameters["flash_offset_2"] = -0.001
    return {"parameters": parameters, "ratio_sigma": {stage: 0.001 for stage in range(1, 7)},
            "search": {"code": 8, "untrimmed": 0.0005}}


def test_random_parts_take_their_signs():
    signs = {name: 1 for name in model_runs.element_names()}
    signs["high_offset_1"] = -1
    signs["mismatch_2"] = -1
    parameters = model_runs.with_random_parts(runs_for_signs(), signs)
    assert parameters["high_offset_1"] == pytest.approx(0.002 - 0.050)
    assert parameters["flash_offset_2"] == pytest.approx(-0.001 + 0.010)
    assert parameters["mismatch_2"] == pytest.approx(-0.003)
    assert parameters["mismatch_3"] == pytest.approx(0.003)
    # 0.05 % + 0.3 % of gap error at code 8 is 1.4 steps of the bank, so the part is trimmed to code 7
    assert parameters["trim_code"] == 7
    assert model_runs.part_untrimmed(runs_for_signs(), parameters) == pytest.approx(0.0035)
    # code 7 sets bits 0, 1 and 2 and clears bit 3: by the ideal weights one step less
    assert model_runs.part_trimmed(runs_for_signs(), parameters) == pytest.approx(
        0.0035 - levels.TRIM_STEP)
    signs["flash_offset_0"] = 0
    with pytest.raises(model_runs.ParameterError):
        model_runs.with_random_parts(runs_for_signs(), signs)


# SystemVerilog model

def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"


def test_ideal_model_converts_code_centres(tmp_path):
    icarus()
    wanted = [0, 1, 2, 63, 64, 65, 127, 128, 129, 191, 192, 200, 253, 254, 255]
    inputs = [-0.4 + (code + 0.5) * levels.LSB for code in wanted] + [-0.45, 0.45]
    codes = model.codes(model.ideal_parameters(), inputs, folder=tmp_path)
    print("codes", codes)
    assert codes == wanted + [0, 255]


def test_model_decisions_drive_the_correction_logic(tmp_path):
    icarus()
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "model" / "numpipetrim_model.sv"), str(ROOT / "rtl" / "correction.sv"),
                    str(ROOT / "tests" / "cases" / "model_correction_tb.sv")], check=True)
    parameters = model.ideal_parameters()
    parameters.update({"high_offset_2": 0.045, "low_offset_3": -0.048, "gain_1": 2.01,
                       "step_1": 0.401, "flash_offset_1": 0.015, "memory_3": 0.001})
    model.write_parameters(parameters, tmp_path / "parameters.txt")
    result = subprocess.run(["vvp", "-n", str(binary),
                             f"+numpipetrim_params={tmp_path / 'parameters.txt'}"],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "2000 cycles checked, 0 differ" in result.stdout


@pytest.mark.parametrize("text", ["gain_1 2.0\nnonsense\n", "gain_9 2.0\n", "speed 3\n"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, text):
    icarus()
    binary = model.compile_model(tmp_path)
    (tmp_path / "parameters.txt").write_text(text)
    (tmp_path / "inputs.txt").write_text("0.0\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+numpipetrim_params={tmp_path / 'parameters.txt'}",
                             f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}"],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()


def test_model_stops_without_its_files(tmp_path):
    icarus()
    binary = model.compile_model(tmp_path)
    result = subprocess.run(["vvp", "-n", str(binary), f"+numpipetrim_params={tmp_path / 'absent.txt'}",
                             f"+inputs={tmp_path / 'absent_inputs.txt'}", f"+codes={tmp_path / 'c.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout.upper()
    with pytest.raises(model.ModelError):
        model.codes(model.ideal_parameters(), [])
    with pytest.raises(model.ModelError):
        model.codes(model.ideal_parameters(), [0.0, float("inf")])


def test_part_trim_takes_the_measured_weights():
    runs = runs_for_signs()
    runs["parameters"].update({"trim_weight_0": 0.0006, "trim_weight_1": 0.0050,
                               "trim_weight_2": 0.0085, "trim_weight_3": 0.0170})
    signs = {name: 1 for name in model_runs.element_names()}
    signs["mismatch_1"] = -1
    parameters = model_runs.with_random_parts(runs, signs)
    # 0.05 % - 0.3 % at code 8 is -1.15 drawn steps: code 9, which adds bit 0 alone
    assert parameters["trim_code"] == 9
    assert model_runs.part_trimmed(runs, parameters) == pytest.approx(0.0005 - 0.003 + 0.0006)


def test_model_gives_every_decision_and_residue_of_a_sample(tmp_path):
    icarus()
    inputs = [0.03, -0.17, 0.33]
    codes, found = model.run_model(model.ideal_parameters(), inputs, folder=tmp_path, decisions=True)
    print(codes, [f"{row['raw']:015b}" for row in found])
    assert codes == [converter_code(x) for x in inputs]
    assert f"{found[0]['raw']:015b}" == "001" "11" "01" "00" "11" "01" "01"
    assert found[0]["residues"] == pytest.approx([0.06, 0.12, -0.16, 0.08, 0.16, -0.08], abs=1e-9)
    # -0.17 V: stage 1 decides -1 (both comparators low), residue -0.34 + 0.4
    assert found[1]["raw"] & 0b11 == 0b00
    assert found[1]["residues"][0] == pytest.approx(0.06, abs=1e-9)
    assert found[2]["raw"] & 0b11 == 0b11
    assert found[2]["residues"][0] == pytest.approx(0.26, abs=1e-9)


def converter_code(vin):
    return min(255, max(0, math.floor((vin + 0.4) / levels.LSB)))


@pytest.mark.parametrize("code, change", [
    (9, 0.010), (7, 0.010 + 0.002 + 0.004 - 0.020), (12, 0.004), (8, 0.0)])
def test_model_trims_stage_1_by_the_bit_weights(tmp_path, code, change):
    icarus()
    parameters = model.ideal_parameters()
    parameters.update({"trim_weight_0": 0.010, "trim_weight_1": 0.002, "trim_weight_2": 0.004,
                       "trim_weight_3": 0.020, "trim_code": code, "trim_reference": 8})
    _, found = model.run_model(parameters, [0.05, 0.15], folder=tmp_path, decisions=True)
    low, high = found[0]["residues"][0], found[1]["residues"][0]
    print(f"code {code}: residues {low:.6f} {high:.6f}")
    # the ratio error moves both the gain above one and the DAC step
    assert low == pytest.approx((1 + (1 + change)) * 0.05, abs=1e-9)
    assert high == pytest.approx((1 + (1 + change)) * 0.15 - 0.4 * (1 + change), abs=1e-9)


def test_decision_file_must_be_whole(tmp_path):
    path = tmp_path / "decisions.txt"
    row = "001110100110101 0.06 0.12 -0.16 0.08 0.16 -0.08\n"
    path.write_text(row * 2)
    assert len(model.read_decisions(path, 2)) == 2
    with pytest.raises(model.ModelError, match="2 rows for 3"):
        model.read_decisions(path, 3)
    for bad in ("00111010011010 0.06 0.12 -0.16 0.08 0.16 -0.08\n",
                "001110100110102 0.06 0.12 -0.16 0.08 0.16 -0.08\n",
                "001110100110101 0.06 0.12 -0.16 0.08 0.16\n",
                "001110100110101 0.06 0.12 -0.16 0.08 0.16 x\n",
                "001110100110101 0.06 0.12 -0.16 0.08 0.16 nan\n"):
        path.write_text(bad)
        with pytest.raises(model.ModelError):
            model.read_decisions(path, 1)
    with pytest.raises(model.ModelError):
        model.read_decisions(tmp_path / "absent.txt", 1)


# Stage decisions and residue against the transistors

def raw_of(decisions, flash):
    """Raw bus of six stage decisions (-1, 0, +1) and a flash level (0 to 3)."""
    raw = 0
    for stage, decision in enumerate(decisions):
        high, low = decision == 1, decision >= 0
        raw |= int(high) << (2 * stage + 1) | int(low) << (2 * stage)
    thermometer = [0b000, 0b001, 0b011, 0b111][flash]
    return raw | thermometer << 12


def model_row(decisions, flash, residues):
    return {"raw": raw_of(decisions, flash), "residues": residues}


RESIDUES = [0.06, 0.12, -0.16, 0.08, 0.16, -0.08]
DECISIONS = [0, 0, 1, -1, 0, 1]


def compare(inputs, transistors, modelled):
    result = model.compare_stages(inputs, transistors, modelled, 0.050, 0.020)
    print(result)
    return result


@pytest.mark.parametrize("differences, worst, at", [
    ((0.001, -0.003), -0.003, 1), ((-0.003, 0.001), -0.003, 0), ((0.0004, 0.0002), 0.0004, 0)])
def test_residue_difference_takes_the_largest_in_either_order(differences, worst, at):
    rows = [model_row(DECISIONS, 1, RESIDUES)] * 2
    real = [{"raw": raw_of(DECISIONS, 1), "residue": 0.06 + d} for d in differences]
    result = compare([0.03, 0.03], real, rows)
    assert result["differing"] == 0 and not result["unexplained"]
    assert result["residue_worst"] == pytest.approx(worst)
    assert result["residue_at"] == at
    assert result["residues"] == 2


def test_a_decision_near_its_threshold_is_explained_and_later_ones_follow():
    # stage 3 sees 0.12 V in the model, 20 mV from its upper threshold
    row = model_row(DECISIONS, 1, RESIDUES)
    real = {"raw": raw_of([0, 0, 0, 1, 1, -1], 2), "residue": 0.0601}
    result = compare([0.03], [real], [row])
    assert result["differing"] == 5
    assert [(e["stage"], round(e["distance"], 6)) for e in result["first"]] == [(3, 0.02)]
    assert not result["unexplained"]
    assert result["residue_worst"] == pytest.approx(0.0001)


def test_a_decision_far_from_its_threshold_is_unexplained():
    residues = [0.06, 0.25, 0.1, 0.2, 0.0, 0.0]
    row = model_row([0, 1, 1, 1, 0, 1], 1, residues)
    real = {"raw": raw_of([0, 1, 0, 1, 0, 1], 1), "residue": 0.06}
    result = compare([0.03], [real], [row])
    assert [(e["stage"], round(e["distance"], 6)) for e in result["unexplained"]] == [(3, 0.15)]


@pytest.mark.parametrize("flash_input, explained", [(0.215, True), (0.23, False), (-0.185, True),
                                                     (-0.17, False)])
def test_the_flash_is_held_to_its_own_budget(flash_input, explained):
    residues = RESIDUES[:5] + [flash_input]
    level = 3 if flash_input > 0 else 1
    row = model_row(DECISIONS, level, residues)
    real = {"raw": raw_of(DECISIONS, level - 1 if flash_input > 0 else 0), "residue": 0.06}
    result = compare([0.03], [real], [row])
    assert result["differing"] == 1
    assert result["first"][0]["stage"] == 7
    assert (not result["unexplained"]) == explained


def test_stage_1_disagreement_leaves_the_residue_out():
    rows = [model_row([1] + DECISIONS[1:], 1, [-0.198] + RESIDUES[1:]),
            model_row(DECISIONS, 1, RESIDUES)]
    real = [{"raw": raw_of([0] + DECISIONS[1:], 1), "residue": 0.202},
            {"raw": raw_of(DECISIONS, 1), "residue": 0.0605}]
    result = compare([0.101, 0.03], real, rows)
    assert result["first"][0]["stage"] == 1 and not result["unexplained"]
    assert result["residues"] == 1 and result["residue_at"] == 1
    assert result["residue_worst"] == pytest.approx(0.0005)
    with pytest.raises(model.ModelError, match="no residue"):
        compare([0.101], real[:1], rows[:1])


def test_stage_comparison_needs_whole_records():
    row = model_row(DECISIONS, 1, RESIDUES)
    real = {"raw": raw_of(DECISIONS, 1), "residue": 0.06}
    with pytest.raises(model.ModelError):
        compare([0.03, 0.03], [real], [row, row])
    with pytest.raises(model.ModelError):
        compare([], [], [])


def test_raw_bits_of_the_model_match_the_comparison_order(tmp_path):
    icarus()
    _, found = model.run_model(model.ideal_parameters(), [0.03], folder=tmp_path, decisions=True)
    assert found[0]["raw"] == raw_of(DECISIONS, 1)
