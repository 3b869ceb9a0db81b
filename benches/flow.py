"""Correction logic through the OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "correction"
SCOPE = "logic_tb/dut"
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
SLACK_ROUNDING_NS = 0.0015
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A flow report is missing or can't be read."""


def worst_slack(text, path_type, corner):
    """Worst slack in ns over the paths of a report_checks report, each of PATH_TYPE at CORNER."""
    paths = text.split("Startpoint:")[1:]
    if not paths:
        raise FlowError("no path in the timing report")
    slacks = []
    for path in paths:
        kind = re.search(r"^Path Type: (\w+)", path, re.MULTILINE)
        where = re.search(r"^(?:Corner|Scene): (\w+)", path, re.MULTILINE)
        if not kind or kind.group(1) != path_type:
            raise FlowError(f"path of type {kind.group(1) if kind else 'unknown'}, expected {path_type}")
        if not where or where.group(1) != corner:
            raise FlowError(f"path at corner {where.group(1) if where else 'unknown'}, expected {corner}")
        found = SLACK_LINE.findall(path)
        if len(found) != 1:
            raise FlowError(f"{len(found)} slack lines in one path")
        value, verdict = float(found[0][0]), found[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"slack {value} marked {verdict}")
        required = re.findall(r"^\s*(-?\d+\.\d+)\s+data required time", path, re.MULTILINE)
        arrival = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time", path, re.MULTILINE)
        if not required or not arrival:
            raise FlowError("a path without its required and arrival times")

        # Check the slack against the summary, which prints the arrival time negated
        margin = float(required[-1]) + float(arrival[-1])
        if abs((margin if path_type == "max" else -margin) - value) > SLACK_ROUNDING_NS:
            raise FlowError(f"slack {value} against required {required[-1]} and arrival {arrival[-1]}")
        slacks.append(value)
    return min(slacks)


def check_setup_clean(text):
    """Fail on anything that check_setup reported: unclocked registers, unconstrained endpoints, loops."""
    if text.strip():
        raise FlowError("check_setup reports: " + " / ".join(text.strip().splitlines()[:5]))


def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count, checked against its marker report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if not re.search(r"^Elapsed time:", log_text, re.MULTILINE):
        raise FlowError("the detailed route log has no end")
    markers = len(re.findall(r"^violation type: ", drc_text, re.MULTILINE))
    if markers != int(counts[-1]):
        raise FlowError(f"router count {counts[-1]} against {markers} markers in its report")
    return markers


def total_power_mw(text):
    """Total power in mW of a report_power report on a fully annotated design."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated or not missing:
        raise FlowError("no activity annotation in the power report")
    if int(annotated.group(1)) == 0 or int(missing.group(1)) != 0:
        raise FlowError(f"{missing.group(1)} pins without activity, {annotated.group(1)} from the VCD")
    if "Power (Watts)" not in text:
        raise FlowError("the power report gives no unit")
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%",
                        text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} total lines in the power report")
    internal, switching, leakage, total = map(float, totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power total {total} is not the sum of its parts")
    return total * 1e3


def worst_corner(slacks):
    """Corner and slack of the smallest of SLACKS, a mapping of corner to slack in ns."""
    if not slacks:
        raise FlowError("no corner to judge")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def read_file(path):
    """Text of a flow report that must exist."""
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, **options):
    """Run one step with its output in LOG, failing with the log's tail."""
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}:\n{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "/tmp/flow/run")))
    work = parser.parse_args().work.resolve()
    orfs = work / "orfs"
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    start = time.monotonic()

    # Run the stock flow from synthesis to the final report
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    print(f"flow: ORFS in {orfs}", flush=True)
    run(["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}", "NUM_CORES=2"],
        work / "orfs.log", cwd=orfs)
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # Read slack at each corner and the router's count
    check_setup_clean(read_file(reports / "6_check_setup.rpt"))
    slacks = {}
    for check, path_type in (("setup", "max"), ("hold", "min")):
        slacks[check] = {corner: worst_slack(read_file(reports / f"6_{check}_{corner}.rpt"), path_type, corner)
                         for corner in ("slow", "fast")}
        for corner, slack in slacks[check].items():
            print(f"flow: {check} slack at the {corner} corner {slack:.4f} ns", flush=True)
    setup_corner, setup = worst_corner(slacks["setup"])
    hold_corner, hold = worst_corner(slacks["hold"])
    violations = route_violations(read_file(logs / "5_2_route.log"), read_file(reports / "5_route_drc.rpt"))

    # Run the logic bench on the routed netlist for its activity
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    vcd = work / "logic_routed.vcd"
    sources = [cells / "verilog" / "sg13g2_udp.v", cells / "verilog" / "sg13g2_stdcell.v",
               *logic.model_sources(), results / "6_final.v", logic.BENCH]
    output = logic.simulate(sources, work, "logic_routed", [f"+vcd={vcd}"])
    logic.show_misses(output)
    bench = logic.judge_bench(output)
    if bench["failures"]:
        raise FlowError(f"the routed netlist fails the logic bench on {bench['failures']} samples")
    print(f"flow: routed netlist gives the model's code on all {bench['checked']} samples", flush=True)

    # Report power at the typical corner from that activity
    power_report = reports / "6_power_typ.rpt"
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "power.tcl")],
        work / "power.log", cwd=work,
        env={**os.environ, "RESULTS_DIR": str(results), "POWER_VCD": str(vcd), "POWER_SCOPE": SCOPE,
             "POWER_REPORT": str(power_report),
             "POWER_LIB": str(cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")})
    power = total_power_mw(read_file(power_report))
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)

    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_mw = {power:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, logic.LogicError, KeyError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
