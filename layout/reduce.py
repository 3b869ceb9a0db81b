#!/usr/bin/env python3
"""Parallel-device reduction of the core_a extraction."""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ReduceError(RuntimeError):
    """The extracted netlist can't be reduced."""


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise ReduceError(f"unreadable number '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_mos(words):
    """Terminals, model and settings of one extracted transistor line."""
    if len(words) < 6:
        raise ReduceError(f"short transistor line '{' '.join(words)}'")
    settings = {}
    for word in words[6:]:
        if "=" not in word:
            raise ReduceError(f"unreadable setting '{word}' in '{' '.join(words)}'")
        key, text = word.split("=", 1)
        settings[key.lower()] = text
    for key in ("w", "l") + AREA_KEYS:
        if key not in settings:
            raise ReduceError(f"{words[0]} has no {key}")
    if settings.get("ng", "1") != "1" or settings.get("m", "1") != "1":
        raise ReduceError(f"{words[0]} is already a multi-finger device")
    settings.pop("ng", None)
    settings.pop("m", None)
    return words[1:5], words[5], settings


def reduce_netlist(text):
    """Join identical fingers in parallel into one device of m copies and drop shorted dummies.

    Fingers are joined when they have the same model, gate and bulk, the same pair of
    source and drain nets in either order, and the same width, length, junction areas and
    perimeters on the side of each net, so the joined device carries exactly their currents
    and charges. ng would not do: the kit's model gives a device of ng fingers less
    capacitance than as many separate fingers (a two-finger unit of 9.6 um had 14 % less
    drain capacitance). A dummy with every terminal on one net carries nothing.
    Returns the reduced text and the counts of transistors before and after.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    groups = {}
    order = []
    before = 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            before += 1
            (drain, gate, source, bulk), model, settings = parse_mos(words)
            if drain == gate == source == bulk:
                continue
            sides = [(drain, value(settings["ad"]), value(settings["pd"])),
                     (source, value(settings["as"]), value(settings["ps"]))]
            sides.sort()
            key = (model, gate, bulk, value(settings["w"]), value(settings["l"]), tuple(sides),
                   tuple(sorted((k, v) for k, v in settings.items() if k not in ("w", "l") + AREA_KEYS)))
            if key not in groups:
                groups[key] = []
                order.append(("device", key))
            groups[key].append(words[0])
        else:
            order.append(("line", line))

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        model, gate, bulk, width, length, sides, extra = item
        (drain, drain_area, drain_perimeter), (source, source_area, source_perimeter) = sides
        settings = " ".join(f"{key}={text}" for key, text in extra)
        copies = len(groups[item])
        out.append(f"{groups[item][0]} {drain} {gate} {source} {bulk} {model} "
                   f"ad={drain_area:.6g} pd={drain_perimeter:.6g} as={source_area:.6g} "
                   f"ps={source_perimeter:.6g} w={width:.6g} l={length:.6g} {settings} m={copies}".rstrip())
    after = sum(1 for kind, _ in order if kind == "device")
    return "\n".join(out) + "\n", before, after


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED REDUCED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"reduce: no extracted netlist at {source}")
    try:
        text, before, after = reduce_netlist(source.read_text())
    except ReduceError as error:
        sys.exit(f"reduce: {error}")
    if after == 0:
        sys.exit(f"reduce: no transistor in {source}")
    target.write_text("* core_a, extracted by Magic, parallel fingers joined by layout/reduce.py\n"
                      + text)
    print(f"reduce: {before} transistors in {source}, {after} in {target}")


if __name__ == "__main__":
    main()
