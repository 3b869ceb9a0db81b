#!/usr/bin/env python3
"""Ramp bench: trim search, then the whole converter through a full-scale ramp."""

import os
import resource
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numpipetrim import converter, levels, model, model_runs, spice, trim  # noqa: E402


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cosim = spice.project_root() / "build" / "cosim" / "correction"
    if not cosim.is_file():
        raise SystemExit(f"ramp: missing {cosim}; run make first")

    # Choose the trim code at 1.2 V and 27 C of this process corner, from the run at code 8.
    # trim_mc confirms the trimmed error at the chosen code on every mismatch sample.
    result = trim.pick(header_path, netlist, folder / "trim")[2]
    code = result["code"]
    print(f"trim_code = {code}")
    print(f"stage 1 gain error at that code, expected from code {levels.TRIM_NOMINAL} "
          f"(no confirming run): {result['expected'] * 100:+.3f} %")

    # Run the whole converter at the corner itself
    header = spice.header_text(header_path)
    print(f"ramp: {converter.SAMPLES} samples at trim code {code}", flush=True)
    text, reltol = spice.run_with_retry(
        lambda tolerance: converter.converter_deck(header, netlist, code, vdd, tolerance), folder, "ramp")
    print(f"ramp_reltol = {reltol:g}")
    names = ["timepoints", "Total iterations", "Accepted timepoints", "Rejected timepoints"] + \
            [f"i_{name}" for name in converter.SOURCES] + [f"v_{name}" for name in converter.SOURCES]
    values = spice.printed_values(text, names)
    analog = spice.read_table(folder / "ramp.txt", converter.ANALOG_COLUMNS)

    # Run the correction logic on the recorded decisions.
    # It has no path back into the analog circuit, and an event-driven instance in the
    # transistor run doubles its time steps, so the logic gets a run of its own.
    print("ramp: correction logic through d_cosim", flush=True)
    shutil.copy(cosim, folder / "correction.vvp")
    spice.run(converter.logic_deck(analog, "correction.vvp", vdd), folder, "logic")
    logic = spice.read_table(folder / "logic.txt", converter.LOGIC_COLUMNS)
    samples = converter.read_codes(analog, logic, vdd)

    # Judge every code against an ideal converter, with each input at its code centre
    ideal = [converter.ideal_code(vin) for vin, _ in samples]
    codes = [code for _, code in samples]
    for index, ((vin, got), want) in enumerate(zip(samples, ideal)):
        print(f"  sample {index:3d}: vin {vin * 1e3:8.3f} mV  code {got:3d}  ideal {want:3d}  "
              f"error {got - want:+d}")
    converter.check_centred(samples)
    error, worst = converter.worst_error(codes, ideal)
    cycles = converter.STARTUP_CYCLES + converter.SAMPLES + converter.LATENCY
    count = converter.transistor_count(converter.netlist_texts(netlist), "numpipetrim_analog")
    # Run the model on the same samples at typical, noise off as in the transistor run
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        print("ramp: model block runs at this corner", flush=True)
        runs = model_runs.parameter_runs(header_path, netlist, folder / "model", vdd, search=result)
        inputs = [vin for vin, _ in samples]
        modelled, rows = model.run_model(runs["parameters"], inputs, noise=False,
                                         folder=folder / "model", decisions=True)
        for index, (got, want) in enumerate(zip(codes, modelled)):
            if got != want:
                print(f"  sample {index:3d}: transistors {got:3d}  model {want:3d}")
        agreement, at = converter.worst_error(modelled, codes)
        print(f"largest model difference at sample {at}")
        print(f"model_agreement_lsb = {agreement}")

        # Compare every stage decision and the stage-1 residue as stage 2 samples it
        compared = model.compare_stages(inputs, converter.read_stages(analog, vdd), rows,
                                        model_runs.SUBADC_BUDGET, model_runs.FLASH_BUDGET)
        for entry in compared["first"]:
            verdict = "within" if entry["distance"] <= entry["budget"] else "beyond"
            print(f"  sample {entry['sample']:3d}: stage {entry['stage']} decides otherwise at "
                  f"{entry['input'] * 1e3:+.1f} mV in the model, {entry['distance'] * 1e3:.1f} mV "
                  f"from its threshold, {verdict} the {entry['budget'] * 1e3:.0f} mV budget")
        worst = compared["residue_worst"]
        print(f"stage-1 residues compared on {compared['residues']} samples, largest difference "
              f"(transistors less model) {worst * 1e3:+.3f} mV at sample {compared['residue_at']}")
        print(f"model_decisions_differing = {compared['differing']}")
        print(f"model_decisions_unexplained = {len(compared['unexplained'])}")
        print(f"model_residue_mv = {abs(worst) * 1e3:.4f}")
        print(f"model_residue_lsb = {abs(worst) / model.RESIDUE_LSB:.4f}")

    delays = converter.decision_delays(analog, vdd)
    for strobe, found in delays.items():
        print(f"decision_after_{strobe}_min_ns = {min(found) * 1e9:.3f}")
        print(f"decision_after_{strobe}_max_ns = {max(found) * 1e9:.3f}")
    print(f"worst error at sample {worst}")
    print(f"code_error_lsb = {error}")
    print(f"power_mw = {converter.power_mw(values):.4f}")
    for name in converter.SOURCES:
        print(f"power_{name}_mw = {abs(values[f'v_{name}'] * values[f'i_{name}']) * 1e3:.4f}")
    print(f"transistors = {count}")
    print(f"cycles = {cycles}")
    print(f"timepoints_per_cycle = {values['timepoints'] / cycles:.1f}")
    print(f"iterations_per_cycle = {values['Total iterations'] / cycles:.0f}")
    print(f"device_iterations = {values['Total iterations'] * count:.4g}")
    attempted = values["Accepted timepoints"] + values["Rejected timepoints"]
    print(f"rejected_pct = {100 * values['Rejected timepoints'] / attempted:.1f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, converter.RampError, model.ModelError,
            model_runs.ParameterError, KeyError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
