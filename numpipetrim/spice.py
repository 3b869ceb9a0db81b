"""Run ngspice and read what it wrote."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """A simulation failed or wrote something that can't be read."""


def project_root():
    return Path(__file__).resolve().parent.parent


def header_text(path, temp=None, vdd=None):
    """Return the simulation header, with temperature and supply rewritten when given."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no simulation header at {path}")
    lines = path.read_text().splitlines()
    found_temp = found_vdd = False
    out = []
    for line in lines:
        if re.match(r"^\s*\.temp\b", line, re.I):
            found_temp = True
            if temp is not None:
                line = f".temp {temp:g}"
        elif re.match(r"^\s*\.param\s+vdd\s*=", line, re.I):
            found_vdd = True
            if vdd is not None:
                line = f".param vdd={vdd:g}"
        out.append(line)
    if not (found_temp and found_vdd):
        raise SimulationError(f"header {path} has no .temp or no .param vdd line")
    return "\n".join(out) + "\n"


def spiceinit_text():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        model = osdi / name
        if not model.is_file():
            raise SimulationError(f"missing OSDI model {model}")
        lines.append(f"osdi '{model}'")
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """Write DECK into FOLDER as NAME.sp, run ngspice on it and return its output."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    print(f"ngspice: {deck_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace").replace("\r", "\n")
    fatal = [line for line in text.splitlines()
             if re.search(r"\b(error|fatal|aborted|singular|timestep too small)\b", line, re.I)
             and "warning" not in line.lower()]
    if result.returncode != 0 or fatal:
        first = next((line for line in fatal if "timestep too small" in line.lower()),
                     fatal[0] if fatal else "no error line")
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path} "
                              f"reporting '{first.strip()}'; see {log_path}")
    return text


RELTOLS = (1e-3, 5e-4, 2e-4)

# Largest time step of the trim and ramp transients
MAX_STEP = "3n"

# Step pacing across the clock edges: breakpoints from PACE_START to PACE_STOP after
# every edge, and through the supply ramp
PACE_START = 0.5e-9
PACE_STOP = 5.0e-9
PACE_SPACING = 0.5e-9
PACE_STARTUP = 25e-9


def pacer_times(stop, period):
    """Breakpoint times of the pacing source, in order."""
    times = []
    when = PACE_SPACING
    while when < PACE_STARTUP:
        times.append(when)
        when += PACE_SPACING
    edge = 0.0
    while edge < stop:
        offset = PACE_START
        while offset <= PACE_STOP + 1e-15:
            if edge + offset < stop and edge + offset > times[-1] + 1e-12:
                times.append(edge + offset)
            offset += PACE_SPACING
        edge += period / 2
    return times


def pacer_source(stop, period):
    """Deck lines of a bench-only source that paces the solver across every clock edge.

    Its breakpoints hold the time step to at most about 0.2 ns through the few nanoseconds
    after each edge, where the phases, comparators and decoders switch. The source drives
    only its own resistor.
    """
    pairs = [f"{when:.5e} 0" for when in pacer_times(stop, period)]
    lines = ["vpace pace 0 pwl(0 0"]
    for index in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[index:index + 8]))
    lines[-1] += ")"
    lines.append("rpace pace 0 1meg")
    return "\n".join(lines)


def run_with_retry(make_deck, folder, name, reltols=RELTOLS, runner=None):
    """Run MAKE_DECK(reltol) at each tolerance in turn until the solver gets through.

    Only a stop with "timestep too small" is retried, with the next tighter tolerance.
    Returns the output and the tolerance that served.
    """
    runner = runner or run
    for attempt, reltol in enumerate(reltols):
        try:
            return runner(make_deck(reltol), folder, name), reltol
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(reltols) - 1:
                raise
            print(f"{name}: timestep too small at reltol {reltol:g}, trying again tighter", flush=True)
    raise SimulationError(f"{name}: no tolerance given")


def printed_values(text, names):
    """Read 'name = number' lines; every name asked for must be there exactly once.

    A measure line may go on with the window that ngspice prints after the value
    ("i_vdda = -1.88e-03 from= 1.0e-06 to= 1.38e-05", or "at= ..."), and nothing else.
    """
    window = rf"(?:\s+(?:from|to|at)=\s*{NUMBER})*"
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER}){window}\s*$", text, re.M)
        if len(matches) != 1:
            raise SimulationError(f"expected one value of {name}, found {len(matches)}")
        values[name] = float(matches[0])
        if not math.isfinite(values[name]):
            raise SimulationError(f"{name} is not a finite number")
    return values


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform table at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"waveform table {path} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise SimulationError(f"waveform table {path} lacks {', '.join(missing)}")
    index = [header.index(name) for name in columns]
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(fields[i]) for i in index]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
        for name, value in zip(columns, row):
            table[name].append(value)
    if len(table[columns[0]]) < 2:
        raise SimulationError(f"waveform table {path} has fewer than two rows")
    return table


def crossings(time, value, level, edge):
    """Times at which VALUE crosses LEVEL on a 'rise' or 'fall' edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    if len(time) != len(value):
        raise ValueError("time and value differ in length")
    found = []
    for i in range(1, len(time)):
        before, after = value[i - 1] - level, value[i] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def value_at(time, value, when):
    """VALUE at time WHEN, linearly interpolated; WHEN must lie inside the record."""
    if not time or when < time[0] or when > time[-1]:
        raise SimulationError(f"time {when:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return value[low]
    share = (when - time[low]) / span
    return value[low] + share * (value[high] - value[low])
