#!/usr/bin/env python3
"""Table of the crossing runs: every row at every crossing condition."""

import csv
import sys
from pathlib import Path


class TableError(Exception):
    pass


def read_values(path):
    """Rows of one values.csv as a list of (row, where, value)."""
    if not path.exists():
        raise TableError(f"{path} is missing")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                values.append((line["row"], line["where"], float(line["value"])))
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value {line.get('value')!r} of {line.get('row')}") from None
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


def worst(values, row, lower_is_worse):
    """Worst figure of ROW over its samples and conditions in VALUES."""
    figures = [value for name, _, value in values if name == row]
    if not figures:
        raise TableError(f"no figure of {row}")
    return min(figures) if lower_is_worse else max(figures)


def spread(values, row):
    """Mean minus and plus three sigma of ROW over its mismatch samples."""
    bounds = [value for name, where, value in values if name == row and "3sigma" in where]
    if len(bounds) == 2:
        return min(bounds), max(bounds)
    figures = [value for name, where, value in values
               if name == row and "sample" in where and "3sigma" not in where]
    if len(figures) < 2:
        raise TableError(f"fewer than two samples of {row}")
    mean = sum(figures) / len(figures)
    sigma = (sum((value - mean) ** 2 for value in figures) / (len(figures) - 1)) ** 0.5
    return mean - 3 * sigma, mean + 3 * sigma


def cell(values, row, kind):
    """Text of one cell: the worst figure, or the 3 sigma spread."""
    if kind == "3sigma":
        low, high = spread(values, row)
        return f"{low:.4g}, {high:.4g}"
    return f"{worst(values, row, kind == 'min'):.4g}"


def table(folders, rows):
    """Markdown table, one line a row and one column a folder (condition)."""
    results = {folder.name: read_values(folder / "spec" / "values.csv") for folder in folders}
    lines = ["| Row | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    for row, kind in rows:
        cells = []
        for values in results.values():
            try:
                cells.append(cell(values, row, kind))
            except TableError:
                cells.append("not run")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


ROWS = [("ota_a_pm_stage1", "min"), ("ota_a_pm_stage2", "min"), ("ota_b_pm", "min"),
        ("ota_c_pm", "min"), ("cmfb_pm", "min"), ("residue_settling", "max"),
        ("memory_stage1", "max"), ("comparator_offset_subadc_high", "3sigma"),
        ("comparator_offset_subadc_low", "3sigma"), ("comparator_offset_flash_f2", "3sigma"),
        ("comparator_offset_flash_f1", "3sigma"), ("comparator_offset_flash_f0", "3sigma"),
        ("comparator_decision", "max"),
        ("nonoverlap_min", "min"), ("nonoverlap_max", "max"), ("stage2_sample_delay", "min")]

if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: crossing_table.py FOLDER...")
    try:
        print(table([Path(folder) for folder in sys.argv[1:]], ROWS))
    except TableError as error:
        sys.exit(f"crossing table: {error}")
