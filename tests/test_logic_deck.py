"""Correction logic through d_cosim on recorded decisions of ideal stages."""

import math
import shutil
import subprocess

import pytest

from numpipetrim import converter, levels, spice

VDD = 1.2


def ideal_bits(vin):
    """Decisions {qh, ql} of six ideal 1.5-bit stages and the flash thermometer."""
    residue = vin
    stages = []
    for _ in range(6):
        high, low = residue > levels.VREF / 4, residue > -levels.VREF / 4
        stages.append((high, low))
        residue = 2 * residue - (int(high) + int(low) - 1) * levels.VREF
    flash = (residue > -levels.VREF / 2, residue > 0, residue > levels.VREF / 2)
    return stages, flash


def recorded_decisions(vins, delay=2e-9):
    """Clock, p1e and decisions as the transistor run would record them."""
    period = levels.PERIOD
    cycles = converter.STARTUP_CYCLES + converter.SAMPLES + converter.LATENCY + 1
    step = 1e-9
    count = int(round(cycles * period / step))
    table = {name: [0.0] * count for name in converter.ANALOG_COLUMNS}
    decided = [ideal_bits(vin) for vin in vins]
    for index in range(count):
        time = index * step
        table["time"][index] = time
        in_cycle = time % period
        table["v(clk)"][index] = VDD if in_cycle < period / 2 else 0.0
        table["v(xdut.p1e)"][index] = VDD if 2e-9 < in_cycle < period / 2 - 1e-9 else 0.0
        sample_now = int(time // period) - converter.STARTUP_CYCLES
        vin = vins[min(max(sample_now, 0), len(vins) - 1)]
        table["v(vinp_src)"][index] = levels.VCM + vin / 2
        table["v(vinn_src)"][index] = levels.VCM - vin / 2
        # stage k of sample n decides at the end of half-cycle 2(c)+k, c its sampling cycle
        for stage in range(1, 8):
            half = math.floor((time - delay) / (period / 2))
            cycle2 = half - stage
            if cycle2 < 0 or cycle2 % 2:
                cycle2 -= 1
            sample = cycle2 // 2 - converter.STARTUP_CYCLES
            if not 0 <= sample < len(vins):
                continue
            stages, flash = decided[sample]
            if stage == 7:
                bits = {12: flash[0], 13: flash[1], 14: flash[2]}
            else:
                high, low = stages[stage - 1]
                bits = {2 * stage - 1: high, 2 * stage - 2: low}
            for bit, level in bits.items():
                table[f"v(raw{bit})"][index] = VDD if level else 0.0
    return table


def test_logic_deck_gives_ideal_codes(tmp_path):
    assert shutil.which("ngspice") and shutil.which("iverilog"), "ngspice or Icarus missing"
    cosim = tmp_path / "correction"
    subprocess.run(["iverilog", "-g2012", "-o", str(cosim),
                    str(spice.project_root() / "rtl" / "correction.sv")], check=True)
    vins = [-0.41 + 0.82 * (n + 0.5) / converter.SAMPLES for n in range(converter.SAMPLES)]
    analog = recorded_decisions(vins)
    spice.run(converter.logic_deck(analog, "correction", VDD), tmp_path, "logic")
    logic = spice.read_table(tmp_path / "logic.txt", converter.LOGIC_COLUMNS)
    samples = converter.read_codes(analog, logic, VDD)
    codes = [code for _, code in samples]
    ideal = [converter.ideal_code(vin) for vin in vins]
    print(codes[:8], ideal[:8])
    assert codes == ideal


@pytest.mark.parametrize("name", ["/work/Clone/build/cosim/correction", "Correction", "build/correction"])
def test_logic_deck_takes_only_a_lowercase_name_in_the_run_folder(name):
    analog = recorded_decisions([0.0])
    with pytest.raises(converter.RampError):
        converter.logic_deck(analog, name, VDD)
