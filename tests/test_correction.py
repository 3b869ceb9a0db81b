"""Correction logic in Icarus with known stage codes."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_correction_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    build = tmp_path / "correction_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "rtl" / "correction.sv"),
                    str(ROOT / "tests" / "rtl" / "correction_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "correction_tb PASSED" in result.stdout
    assert "40 samples checked, 0 failures" in result.stdout
