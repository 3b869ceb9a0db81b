"""Correction logic bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
CODES = 256

# Comparator offsets near their budgets with alternating signs, so that the stages lean on their redundancy
OFFSETS = {
    **{f"high_offset_{stage}": 0.045 * (-1) ** stage for stage in range(1, 7)},
    **{f"low_offset_{stage}": -0.045 * (-1) ** stage for stage in range(1, 7)},
    "flash_offset_0": 0.018,
    "flash_offset_1": -0.018,
    "flash_offset_2": 0.018,
}


class LogicError(RuntimeError):
    """The logic simulation can't be judged."""


def model_sources(folder=ROOT / "model"):
    """The converter model's source, without its own runner."""
    source = Path(folder) / "numpipetrim_model.sv"
    if not source.is_file():
        raise LogicError(f"no model at {source}")
    return [source]


def read_counts(text, names):
    """Each NAME = integer line of a testbench's output, exactly once."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise LogicError(f"{len(found)} lines '{name} = N' in the simulation output")
        counts[name] = int(found[0])
    return counts


def judge_bench(text):
    """Failures of the model bench, once its coverage is confirmed."""
    counts = read_counts(text, ("checked", "expected", "codes", "failures"))
    if counts["expected"] <= 0 or counts["checked"] < counts["expected"]:
        raise LogicError(f"{counts['checked']} of {counts['expected']} samples checked")
    if counts["codes"] != CODES:
        raise LogicError(f"{counts['codes']} of {CODES} codes reached")
    if counts["failures"] < 0:
        raise LogicError(f"negative failure count {counts['failures']}")
    return counts


def judge_reset(text):
    """Unknown output bits of the reset test, once its coverage is confirmed."""
    counts = read_counts(text, ("observed", "minimum", "unknown_outputs"))
    if counts["minimum"] <= 0 or counts["observed"] < counts["minimum"]:
        raise LogicError(f"{counts['observed']} output bits observed, at least {counts['minimum']} expected")
    if not 0 <= counts["unknown_outputs"] <= counts["observed"]:
        raise LogicError(f"{counts['unknown_outputs']} unknown of {counts['observed']} bits")
    return counts


def simulate(sources, work, name, plusargs=()):
    """Compile SOURCES with Icarus and run them; the simulator's output."""
    build = work / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not build.exists():
        raise LogicError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(build), *plusargs], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def show_misses(text):
    """Print the testbench's own mismatch lines."""
    for line in text.splitlines():
        if line.startswith("MISS"):
            print(f"  {line}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "/tmp/logic/run"))
    work.mkdir(parents=True, exist_ok=True)

    # Write the model's offsets
    offsets = work / "logic_offsets.txt"
    offsets.write_text("".join(f"{name} {value:.4f}\n" for name, value in OFFSETS.items()))

    # Run the model bench on the RTL, ideal and with offsets
    sources = [*model_sources(), ROOT / "rtl" / "correction.sv", BENCH]
    failures = 0
    for name, plusargs in (("ideal", []), ("offsets", [f"+numpipetrim_params={offsets}"])):
        output = simulate(sources, work, f"logic_tb_{name}", plusargs)
        show_misses(output)
        bench = judge_bench(output)
        failures += bench["failures"]
        print(f"logic bench, {name} model: {bench['checked']} of {bench['expected']} samples checked, "
              f"{bench['codes']} codes reached, {bench['failures']} failures", flush=True)

    # Run the reset test
    output = simulate([ROOT / "rtl" / "correction.sv", RESET_BENCH], work, "logic_reset_tb")
    reset = judge_reset(output)
    print(f"reset test: {reset['observed']} output bits observed", flush=True)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
