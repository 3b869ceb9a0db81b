"""Real-number model: parameter file, runs in Icarus, linearity from its codes."""

import cmath
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import levels, spice

STAGES = 6
STAGE_NAMES = ("gain", "step", "offset", "mismatch", "settling", "memory", "noise",
               "high_offset", "low_offset")
GLOBAL_NAMES = ("flash_offset_0", "flash_offset_1", "flash_offset_2", "trim_weight_0",
                "trim_weight_1", "trim_weight_2", "trim_weight_3", "trim_code", "trim_reference",
                "swing", "decision_delay", "seed")
NAMES = tuple(f"{name}_{stage}" for stage in range(1, STAGES + 1) for name in STAGE_NAMES) \
    + GLOBAL_NAMES
SOURCES = ("model/numpipetrim_model.sv", "model/numpipetrim_model_run.sv")

# Histogram ramp: two codes beyond each end of the range
RAMP_OVERRANGE_CODES = 2
HITS_PER_CODE = 32

# Sine: 409 cycles (prime) in 4096 samples, 0.9985 MHz at 10 MS/s
SINE_SAMPLES = 4096
SINE_CYCLES = 409
SINE_DBFS = -1.0
SINE_PHASE = 0.3


class ModelError(RuntimeError):
    """The model can't be run or its codes can't be read."""


def ideal_parameters():
    values = {}
    for stage in range(1, STAGES + 1):
        values.update({f"gain_{stage}": 2.0, f"step_{stage}": levels.VREF, f"offset_{stage}": 0.0,
                       f"mismatch_{stage}": 0.0, f"settling_{stage}": 0.0, f"memory_{stage}": 0.0,
                       f"noise_{stage}": 0.0, f"high_offset_{stage}": 0.0,
                       f"low_offset_{stage}": 0.0})
    values.update({"flash_offset_0": 0.0, "flash_offset_1": 0.0, "flash_offset_2": 0.0,
                   "trim_code": levels.TRIM_NOMINAL, "trim_reference": levels.TRIM_NOMINAL,
                   "swing": 1.0, "decision_delay": 1.0, "seed": 1})
    values.update({f"trim_weight_{bit}": levels.TRIM_STEP * 2 ** bit for bit in range(4)})
    return values


def write_parameters(parameters, path, noise=True):
    """Write every model parameter as a 'name value' line; noise off zeroes the noise."""
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES]
    if missing or unknown:
        raise ModelError(f"parameters missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(unknown) or 'none'}")
    lines = []
    for name in NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        if name.startswith("noise_") and not noise:
            value = 0.0
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not on PATH")
    root = spice.project_root()
    binary = Path(folder) / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                            + [str(root / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return binary


def read_codes(path, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no code file at {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text.isdigit() or int(text) > 255:
            raise ModelError(f"{path}:{number}: '{text}' is not a code")
        codes.append(int(text))
    if len(codes) != count:
        raise ModelError(f"{path}: {len(codes)} codes for {count} samples")
    return codes


def read_decisions(path, count):
    """Raw bits (flash first, as a 15-bit number) and the six stage residues of each sample."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no decision file at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 1 + STAGES or len(fields[0]) != 15 or set(fields[0]) - {"0", "1"}:
            raise ModelError(f"{path}:{number}: '{line.strip()}' is not 15 raw bits and "
                             f"{STAGES} residues")
        try:
            residues = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable residue in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in residues):
            raise ModelError(f"{path}:{number}: a residue is not a finite number")
        found.append({"raw": int(fields[0], 2), "residues": residues})
    if len(found) != count:
        raise ModelError(f"{path}: {len(found)} rows for {count} samples")
    return found


def run_model(parameters, inputs, noise=False, folder=None, decisions=False):
    """Codes of the model for each input (differential volts), and with DECISIONS its raw
    bits and stage residues too."""
    inputs = [float(value) for value in inputs]
    if not inputs:
        raise ModelError("no input samples")
    if not all(math.isfinite(value) for value in inputs):
        raise ModelError("an input sample is not a finite number")
    with tempfile.TemporaryDirectory(prefix="numpipetrim_model_") as scratch:
        work = Path(folder) if folder is not None else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        binary = compile_model(work)
        write_parameters(parameters, work / "parameters.txt", noise=noise)
        (work / "inputs.txt").write_text("".join(f"{value:.9e}\n" for value in inputs))
        arguments = ["vvp", "-n", str(binary), f"+numpipetrim_params={work / 'parameters.txt'}",
                     f"+inputs={work / 'inputs.txt'}", f"+codes={work / 'codes.txt'}"]
        if decisions:
            (work / "decisions.txt").unlink(missing_ok=True)
            arguments.append(f"+decisions={work / 'decisions.txt'}")
        result = subprocess.run(arguments, capture_output=True, text=True)
        (work / "vvp.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout.upper():
            raise ModelError(f"vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
        found = read_codes(work / "codes.txt", len(inputs))
        if not decisions:
            return found
        return found, read_decisions(work / "decisions.txt", len(inputs))


def codes(parameters, inputs, noise=False, folder=None):
    """Codes of the model for each input (differential volts), with or without kT/C noise."""
    return run_model(parameters, inputs, noise=noise, folder=folder)


# Histogram linearity

def ramp_inputs(hits_per_code=HITS_PER_CODE, overrange=RAMP_OVERRANGE_CODES):
    """Slow ramp across the range and OVERRANGE codes beyond each end."""
    codes_total = 2 ** levels.BITS + 2 * overrange
    count = codes_total * hits_per_code
    start = -levels.FULL_SCALE / 2 - overrange * levels.LSB
    span = codes_total * levels.LSB
    return [start + span * (index + 0.5) / count for index in range(count)]


def histogram(code_list, bits=levels.BITS):
    counts = [0] * 2 ** bits
    for code in code_list:
        if not 0 <= code < len(counts):
            raise ModelError(f"code {code} outside 0 to {len(counts) - 1}")
        counts[code] += 1
    return counts


def dnl(counts):
    """DNL of each inner code (1 to 254) from a ramp histogram, against the mean inner count."""
    if len(counts) < 4:
        raise ModelError(f"histogram of {len(counts)} codes")
    inner = counts[1:-1]
    mean = sum(inner) / len(inner)
    if mean <= 0:
        raise ModelError("no hits in the inner codes")
    return [count / mean - 1.0 for count in inner]


def worst_dnl(counts):
    """Largest |DNL| and the code that has it."""
    values = dnl(counts)
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return abs(values[index]), index + 1


def missing_codes(counts):
    return sum(1 for count in counts if count == 0)


# Sine spectrum

def sine_inputs(samples=SINE_SAMPLES, cycles=SINE_CYCLES, dbfs=SINE_DBFS, phase=SINE_PHASE):
    amplitude = levels.FULL_SCALE / 2 * 10 ** (dbfs / 20)
    return [amplitude * math.sin(2 * math.pi * cycles * index / samples + phase)
            for index in range(samples)]


def fft(values):
    """Radix-2 FFT of a list whose length is a power of two."""
    count = len(values)
    if count == 0 or count & (count - 1):
        raise ModelError(f"FFT length {count} is not a power of two")
    data = [complex(value) for value in values]
    bits = count.bit_length() - 1
    for index in range(count):
        other = int(f"{index:0{bits}b}"[::-1], 2) if bits else 0
        if other > index:
            data[index], data[other] = data[other], data[index]
    size = 2
    while size <= count:
        twiddle = cmath.exp(-2j * math.pi / size)
        for start in range(0, count, size):
            factor = 1.0 + 0j
            for offset in range(size // 2):
                even = data[start + offset]
                odd = data[start + offset + size // 2] * factor
                data[start + offset] = even + odd
                data[start + offset + size // 2] = even - odd
                factor *= twiddle
        size *= 2
    return data


def spectrum_figures(values, cycles):
    """SNDR and SFDR in dB of a coherently sampled sine in bin CYCLES, DC left out."""
    count = len(values)
    if not 0 < cycles < count // 2:
        raise ModelError(f"signal bin {cycles} outside 1 to {count // 2 - 1}")
    mean = sum(values) / count
    spectrum = fft([value - mean for value in values])
    power = [abs(spectrum[k]) ** 2 * (1 if k == count // 2 else 2) for k in range(count // 2 + 1)]
    signal = power[cycles]
    others = [power[k] for k in range(1, count // 2 + 1) if k != cycles]
    if signal <= 0 or sum(others) <= 0:
        raise ModelError("no signal or no noise in the spectrum")
    sndr = 10 * math.log10(signal / sum(others))
    sfdr = 10 * math.log10(signal / max(others))
    return sndr, sfdr


# Agreement of every stage decision and the stage-1 residue with the transistors

# LSB of the stage-1 residue: one converter LSB at the input, times the stage gain of 2
RESIDUE_LSB = 2 * levels.LSB

def stage_comparators(vref=levels.VREF):
    """Raw bit and threshold of each comparator, by stage (1 to 6, then the flash as 7)."""
    stages = [((2 * k - 1, vref / 4), (2 * k - 2, -vref / 4)) for k in range(1, STAGES + 1)]
    return stages + [((14, vref / 2), (13, 0.0), (12, -vref / 2))]


def compare_stages(inputs, transistors, modelled, subadc_budget, flash_budget, vref=levels.VREF):
    """Every stage decision and the stage-1 residue of the model against the transistors.

    INPUTS are the sampled inputs, TRANSISTORS rows of raw bits and stage-1 residue read
    from the converter run, MODELLED the model's rows of raw bits and stage residues. In each
    sample the stages are compared in pipeline order. The first stage that decides otherwise
    is explained if every comparator that differs has its threshold within its offset budget
    of that stage's input in the model. Later stages of that sample see a residue a DAC step
    apart and are counted but not judged. The residue is compared where stage 1 agrees.
    """
    if not len(inputs) == len(transistors) == len(modelled) or not inputs:
        raise ModelError(f"{len(inputs)} inputs, {len(transistors)} transistor rows and "
                         f"{len(modelled)} model rows")
    comparators = stage_comparators(vref)
    result = {"differing": 0, "first": [], "unexplained": [], "residues": 0,
              "residue_worst": 0.0, "residue_at": None}
    for index, (vin, real, model_row) in enumerate(zip(inputs, transistors, modelled)):
        stage_inputs = [vin] + list(model_row["residues"])
        first = None
        for stage, group in enumerate(comparators, start=1):
            differ = [(bit, threshold) for bit, threshold in group
                      if (real["raw"] >> bit & 1) != (model_row["raw"] >> bit & 1)]
            if not differ:
                continue
            result["differing"] += 1
            if first is not None:
                continue
            first = stage
            x = stage_inputs[stage - 1]
            budget = flash_budget if stage == len(comparators) else subadc_budget
            distance = max(abs(x - threshold) for _, threshold in differ)
            entry = {"sample": index, "stage": stage, "input": x, "distance": distance,
                     "budget": budget}
            result["first"].append(entry)
            if distance > budget:
                result["unexplained"].append(entry)
        if first != 1:
            difference = real["residue"] - model_row["residues"][0]
            result["residues"] += 1
            if result["residue_at"] is None or abs(difference) > abs(result["residue_worst"]):
                result["residue_worst"], result["residue_at"] = difference, index
    if result["residues"] == 0:
        raise ModelError("stage 1 decided otherwise on every sample; no residue to compare")
    return result
