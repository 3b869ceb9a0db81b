"""Logic bench output readers and the reset test in Icarus."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_bench_known_answer():
    counts = logic.judge_bench(case("logic_bench_pass.log"))
    assert counts == {"checked": 2144, "expected": 2144, "codes": 256, "failures": 0}


def test_carry_fault_counted():
    assert logic.judge_bench(case("logic_bench_carry.log"))["failures"] == 1072


def test_too_few_samples_fail():
    text = case("logic_bench_pass.log").replace("checked = 2144", "checked = 1072")
    with pytest.raises(logic.LogicError):
        logic.judge_bench(text)
    text = case("logic_bench_pass.log").replace("checked = 2144", "checked = 0").replace(
        "expected = 2144", "expected = 0")
    with pytest.raises(logic.LogicError):
        logic.judge_bench(text)


def test_missing_codes_fail():
    with pytest.raises(logic.LogicError):
        logic.judge_bench(case("logic_bench_pass.log").replace("codes = 256", "codes = 128"))


def test_missing_or_repeated_line_fails():
    text = case("logic_bench_pass.log")
    with pytest.raises(logic.LogicError):
        logic.judge_bench(text.replace("failures = 0", "failures = none"))
    with pytest.raises(logic.LogicError):
        logic.judge_bench(text + "failures = 0\n")
    with pytest.raises(logic.LogicError):
        logic.judge_bench("")


def test_reset_known_answers():
    assert logic.judge_reset(case("logic_reset_pass.log"))["unknown_outputs"] == 0
    assert logic.judge_reset(case("logic_reset_unknown.log"))["unknown_outputs"] == 56


def test_reset_short_or_garbled_fails():
    with pytest.raises(logic.LogicError):
        logic.judge_reset(case("logic_reset_pass.log").replace("observed = 1521", "observed = 720"))
    with pytest.raises(logic.LogicError):
        logic.judge_reset(case("logic_reset_pass.log").replace("unknown_outputs = 0", "unknown_outputs = x"))


def test_reset_test_on_the_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    output = logic.simulate([ROOT / "rtl" / "correction.sv", logic.RESET_BENCH], tmp_path, "logic_reset_tb")
    print(output)
    assert logic.judge_reset(output)["unknown_outputs"] == 0


def test_missing_model_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.model_sources(tmp_path)
