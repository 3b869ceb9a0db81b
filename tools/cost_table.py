#!/usr/bin/env python3
"""Core-minutes and device-iterations by bench, from the run folders of one signoff run.

    python3 tools/cost_table.py build/signoff/numpipetrim [PROJECT]

A bench's run folder (spec/BENCH/RUN, and FAULT/run/spec/BENCH/RUN under faults/) holds the
command line that started it (a *.cmd file, written first) and all that the run wrote. Its
core-minutes are the time from that file to the last one written, since every simulation
runs on one thread. Every ngspice deck that the run left (NAME.sp beside its output NAME.log)
must have printed its Newton iterations ("Total iterations = N", ngspice's rusage totiter,
which counts every analysis of the run), and its transistors are counted from the deck and the
netlists it includes, each instance of a subcircuit expanded. Device-iterations are the sum
over the decks of iterations times transistors. A run folder without its *.cmd file, or a
deck whose log has no count, stops the table.

A planted fault runs in a patched copy of the project, which signoff removes after the run, so
a fault's decks include netlists that are gone. Those are counted from the same paths in
PROJECT (default: the project that holds this tool), unpatched, and the table says so; a patch
that adds or removes transistors would be miscounted there.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numpipetrim import converter  # noqa: E402

ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\S+)\s*$", re.M)
COPY = re.compile(r"^cd (\S+) &&", re.M)


class CostError(RuntimeError):
    """The run folders don't give a cost."""


class Copy:
    """A removed copy of the project (ROOT), whose files are read from PROJECT instead."""

    def __init__(self, root=None, project=None):
        self.root, self.project, self.used = root, project, False

    def file(self, path):
        """PATH, or for a file of the removed copy, the same path under PROJECT."""
        if path.exists() or self.root is None or self.project is None:
            return path
        if not str(path).startswith(self.root.rstrip("/") + "/"):
            return path
        self.used = True
        return Path(self.project) / Path(path).relative_to(self.root)


def deck_texts(path, skip_under, depth=0, copy=None):
    """The deck at PATH as netlist texts: its top level wrapped in a subcircuit deck_top,
    its own subcircuits, and every file it includes (files under SKIP_UNDER, the kit's
    models, left out). A file of a removed COPY is read where the copy says."""
    copy = Copy() if copy is None else copy
    path = Path(path)
    if depth > 10:
        raise CostError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise CostError(f"no deck or included netlist at {path}")
    top, own, texts = [], [], []
    nesting, control = 0, False
    for line in converter.logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        if control or keyword == ".endc":
            continue
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise CostError(f"{path}: an include without a file")
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            included = copy.file(included)
            if not any(str(included).startswith(str(base)) for base in skip_under):
                texts += deck_texts(included, skip_under, depth + 1, copy)
            continue
        if keyword == ".subckt":
            nesting += 1
        if nesting:
            own.append(line)
        elif depth == 0:
            top.append(line)
        if keyword.startswith(".ends"):
            nesting -= 1
    if depth == 0:
        own += [".subckt deck_top"] + top + [".ends deck_top"]
    return ["\n".join(own)] + texts


def copy_root(fault):
    """Root of the patched copy that a fault folder's commands ran in ("cd ROOT && ...")."""
    for command in sorted(Path(fault).glob("*.cmd")):
        found = COPY.search(command.read_text(errors="replace"))
        if found:
            return found.group(1)
    raise CostError(f"{fault}: no command names the patched copy it ran in")


def deck_transistors(path, skip_under, copy=None):
    return converter.transistor_count(deck_texts(path, skip_under, copy=copy), "deck_top")


def iterations(log):
    """Newton iterations of a run: the last count that ngspice printed (it counts every
    analysis of the run)."""
    found = ITERATIONS.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise CostError(f"{log}: no 'Total iterations' line")
    try:
        value = int(found[-1])
    except ValueError:
        raise CostError(f"{log}: 'Total iterations = {found[-1]}' is not a count") from None
    if value < 0:
        raise CostError(f"{log}: negative iteration count")
    return value


def run_folders(bench_folder):
    """The run folders of one bench: each holds the *.cmd file of the run."""
    folders = sorted(folder for folder in Path(bench_folder).iterdir() if folder.is_dir())
    for folder in folders:
        if not list(folder.glob("*.cmd")):
            raise CostError(f"{folder}: no *.cmd file, so no start time")
    return folders


def run_cost(folder, skip_under, copy=None):
    """Core-minutes, Newton iterations and device-iterations of one run folder."""
    folder = Path(folder)
    start = min(path.stat().st_mtime for path in folder.glob("*.cmd"))
    files = [path for path in folder.rglob("*") if path.is_file()]
    end = max(path.stat().st_mtime for path in files)
    total_iterations = device_iterations = 0
    for log in files:
        deck = log.with_suffix(".sp")
        if log.suffix != ".log" or not deck.is_file():
            continue
        count = iterations(log)
        total_iterations += count
        device_iterations += count * deck_transistors(deck, skip_under, copy)
    return (end - start) / 60.0, total_iterations, device_iterations


def bench_costs(run, skip_under, project=None, stand_ins=None):
    """{(fault or '', bench): [runs, core-minutes, iterations, device-iterations]}. A fault's
    removed copy is read from PROJECT; the faults whose copies were, go into the set STAND_INS."""
    run = Path(run)
    roots = [("", run / "spec", Copy())]
    table = {}
    if (run / "faults").is_dir():
        for fault in sorted(folder for folder in (run / "faults").iterdir() if folder.is_dir()):
            if not (fault / "run" / "spec").is_dir():
                raise CostError(f"{fault}: no run/spec folder")
            copy = Copy(copy_root(fault), project) if project else Copy()
            roots.append((fault.name, fault / "run" / "spec", copy))
            # the patched copy's build, from its first command (the patch) to its last (the
            # run, which starts when the build has ended; its log grows to the run's end)
            commands = list(fault.glob("*.cmd"))
            if len(commands) < 2:
                raise CostError(f"{fault}: fewer than two *.cmd files, so no build time")
            start = min(path.stat().st_mtime for path in commands)
            end = max(path.stat().st_mtime for path in commands)
            table[(fault.name, "patch and build")] = [1, (end - start) / 60.0, 0, 0]
    if not (run / "spec").is_dir():
        raise CostError(f"no spec folder in {run}")
    for fault, root, copy in roots:
        for bench in sorted(folder for folder in root.iterdir() if folder.is_dir()):
            entry = table.setdefault((fault, bench.name), [0, 0.0, 0, 0])
            for folder in run_folders(bench):
                minutes, count, devices = run_cost(folder, skip_under, copy)
                entry[0] += 1
                entry[1] += minutes
                entry[2] += count
                entry[3] += devices
        if stand_ins is not None and copy.used:
            stand_ins.add(fault)
    return table


def markdown(table):
    lines = ["| Bench | Runs | Core-minutes | Newton iterations | Device-iterations |",
             "|---|---|---|---|---|"]
    totals = [0, 0.0, 0, 0]
    for (fault, bench), (runs, minutes, count, devices) in sorted(table.items()):
        name = f"{bench} under the fault {fault}" if fault else bench
        lines.append(f"| {name} | {runs} | {minutes:.1f} | {count} | {devices:.3g} |")
        totals = [a + b for a, b in zip(totals, (runs, minutes, count, devices))]
    lines.append(f"| in all | {totals[0]} | {totals[1]:.1f} | {totals[2]} | {totals[3]:.3g} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    skip = [Path(os.environ.get("PDK_ROOT", "/opt/pdk"))]
    project = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent.parent
    stand_ins = set()
    try:
        print(markdown(bench_costs(argv[1], skip, project, stand_ins)))
        for fault in sorted(stand_ins):
            print(f"\nThe runs under the fault {fault} included netlists of its patched copy, "
                  f"which is removed; they were counted from {project}, unpatched.")
    except (CostError, converter.RampError, OSError) as error:
        print(f"cost_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
