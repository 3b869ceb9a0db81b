#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numpipetrim import model  # noqa: E402

PARAMETER_LINE = re.compile(r"^\s+(\w+)\s+([-+]?\d\.\d+e[-+]\d+)\s")
SAMPLE_LINE = re.compile(r"^\s*sample\s+(\d+): vin\s+(-?[\d.]+) mV\s+code\s+(\d+)\s+ideal\s+(\d+)\s+error\s+([+-]\d+)")


def read_columns(path):
    """Columns of a wrdata table written with wr_vecnames, by name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise SystemExit(f"plots: {path} holds no table")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SystemExit(f"plots: {path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def figure(title):
    plot, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    return plot, axes


def save(plot, out):
    plot.tight_layout()
    plot.savefig(out)
    print(f"plots: wrote {out}")


def loop(folder, out):
    """Loop gain of OTA A in its stage-1 and stage-2 configurations."""
    plot, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for name, label in (("a1", "stage-1 configuration"), ("a2", "stage-2 configuration")):
        table = read_columns(Path(folder) / f"loop_{name}.txt")
        frequency = table["frequency"]
        magnitude.semilogx(frequency, table[f"tdb_dm_{name}"], label=label)
        phase.semilogx(frequency, table[f"tph_dm_{name}"], label=label)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("OTA A differential loop gain, tt, core_a extracted", fontsize=10)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    save(plot, out)


def first_crossing(time, value, level, after, rising):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = value[index - 1] - level, value[index] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            return time[index]
    raise SystemExit(f"plots: no {'rise' if rising else 'fall'} after {after:g} s")


def settle(folder, out):
    """Stage-1 residue at stage 2's plates, and its settling error, through the two long phases."""
    table = read_columns(Path(folder) / "settle.txt")
    time, plate = table["time"], table["plate"]
    half = max(table["v(xdut.p2)"]) / 2
    plot, (wave, error) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100)
    wave.plot([value * 1e9 for value in time], [value * 1e3 for value in plate], label="stage-2 Cs plates")
    wave.plot([value * 1e9 for value in time], [value * 1e3 for value in table["residue"]],
              label="OTA A output", alpha=0.6)
    wave.set_xlim(1100, 1620)
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("differential (mV)")
    wave.set_title("Stage-1 residue at stage 2's sampling plates, tt, core_a extracted", fontsize=10)
    wave.legend(fontsize=8)
    for start, label in ((1.14e-6, "step to +90 mV"), (1.44e-6, "step to -90 mV")):
        rise = first_crossing(time, table["v(xdut.p2)"], half, start, True)
        fall = first_crossing(time, table["v(xdut.p2e)"], half, rise, False)
        window = [index for index, when in enumerate(time) if rise <= when <= fall - 0.2e-9]
        final = plate[window[-1]]
        error.semilogy([(time[index] - rise) * 1e9 for index in window],
                       [max(1e-6, 100 * abs(plate[index] - final) / abs(final)) for index in window],
                       label=label)
    error.axhline(0.1, color="red", linewidth=0.6, linestyle="--")
    error.set_xlabel("time after the rise of p2 (ns)")
    error.set_ylabel("error against final (%)")
    for axes in (wave, error):
        axes.grid(True, which="both", alpha=0.3)
    error.legend(fontsize=8)
    save(plot, out)


def ramp(log, out):
    """Code error of every ramp sample from the ramp bench's printout."""
    samples = []
    for line in Path(log).read_text().splitlines():
        match = SAMPLE_LINE.match(line)
        if match:
            samples.append((int(match[1]), float(match[2]), int(match[3]), int(match[5])))
    if len(samples) != 128:
        raise SystemExit(f"plots: {log} holds {len(samples)} ramp samples, expected 128")
    plot, axes = figure("Whole-converter ramp, transistors, tt")
    axes.step([sample[0] for sample in samples], [sample[3] for sample in samples], where="mid")
    axes.set_ylim(-1.6, 1.6)
    axes.axhline(1.5, color="red", linewidth=0.6, linestyle="--")
    axes.axhline(-1.5, color="red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("sample (input at the centre of code 2n+1)")
    axes.set_ylabel("code error (LSB)")
    save(plot, out)


def model_parameters(log):
    """Parameters that the model bench printed, by name."""
    lines = Path(log).read_text().splitlines()
    if "parameters (name, value, run):" not in lines:
        raise SystemExit(f"plots: {log} holds no parameter list")
    start = lines.index("parameters (name, value, run):") + 1
    parameters = {}
    for line in lines[start:]:
        match = PARAMETER_LINE.match(line)
        if not match:
            break
        parameters[match[1]] = float(match[2])
    missing = [name for name in model.NAMES if name not in parameters]
    if missing:
        raise SystemExit(f"plots: {log} lacks the parameters {', '.join(missing)}")
    return parameters


def linearity(log, out):
    """DNL and INL of the model's ramp histogram, rerun from the bench's parameters with its noise seed."""
    counts = model.histogram(model.codes(model_parameters(log), model.ramp_inputs(), noise=True))
    dnl = model.dnl(counts)
    inl, total = [], 0.0
    for value in dnl:
        total += value
        inl.append(total)
    offset = (max(inl) + min(inl)) / 2
    codes = list(range(1, 1 + len(dnl)))
    plot, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    top.step(codes, dnl, where="mid")
    top.axhline(0.5, color="red", linewidth=0.6, linestyle="--")
    top.axhline(-0.5, color="red", linewidth=0.6, linestyle="--")
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Model after trim, worst-sign random parts, {Path(log).parent.name}", fontsize=10)
    bottom.plot(codes, [value - offset for value in inl])
    bottom.set_ylabel("INL, end points free (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    print(f"plots: largest |DNL| {max(abs(value) for value in dnl):.4f} LSB")
    save(plot, out)


def spectrum(log, out):
    """Output spectrum of the model's -1 dBFS sine, rerun from the bench's parameters."""
    values = model.codes(model_parameters(log), model.sine_inputs(), noise=True)
    count = len(values)
    mean = sum(values) / count
    bins = model.fft([value - mean for value in values])
    power = [abs(bins[k]) ** 2 for k in range(count // 2 + 1)]
    peak = max(power)
    sndr, sfdr = model.spectrum_figures(values, model.SINE_CYCLES)
    plot, axes = figure(f"Model output spectrum, {Path(log).parent.name}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
    frequency = [k / count * 10.0 for k in range(len(power))]
    axes.plot(frequency[1:], [10 * math.log10(max(value, 1e-30) / peak) - 1.0 for value in power[1:]],
              linewidth=0.7)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz) at 10 MS/s")
    axes.set_ylabel("power (dBFS)")
    save(plot, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("loop", "settle", "ramp", "linearity", "spectrum"))
    parser.add_argument("source", help="run folder (loop, settle) or a bench's printout (ramp, model)")
    parser.add_argument("out")
    arguments = parser.parse_args()
    plots = {"loop": loop, "settle": settle, "ramp": ramp, "linearity": linearity, "spectrum": spectrum}
    plots[arguments.plot](arguments.source, arguments.out)


if __name__ == "__main__":
    sys.exit(main())
