#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the model's linearity after trim."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numpipetrim import converter, levels, model, model_runs, spice, trim  # noqa: E402

SEARCH_PASSES = 2
SEARCH_HITS = 16


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def ramp_figures(parameters, folder, noise, hits=model.HITS_PER_CODE):
    inputs = model.ramp_inputs(hits_per_code=hits)
    counts = model.histogram(model.codes(parameters, inputs, noise=noise, folder=folder))
    worst, at = model.worst_dnl(counts)
    return worst, at, model.missing_codes(counts), counts


def worst_signs(runs, folder):
    """Signs of the random parts that give the largest |DNL|.

    The three flash comparators are tried in all eight combinations, because their errors
    add on the same codes, and then every part is flipped in turn while that makes the
    DNL worse. The search runs without noise and with SEARCH_HITS a code.
    """
    signs = {name: 1 for name in model_runs.element_names()}

    def trial():
        parameters = model_runs.with_random_parts(runs, signs)
        return ramp_figures(parameters, folder, noise=False, hits=SEARCH_HITS)[0]

    flash = [f"flash_offset_{position}" for position in range(3)]
    worst, best = -1.0, None
    for combination in range(8):
        for bit, name in enumerate(flash):
            signs[name] = 1 if combination >> bit & 1 else -1
        value = trial()
        if value > worst:
            worst, best = value, dict(signs)
    signs = best
    print(f"sign search: flash {' '.join(f'{signs[name]:+d}' for name in flash)} gives "
          f"{worst:.4f} LSB", flush=True)
    for sweep in range(SEARCH_PASSES):
        changed = False
        for name in model_runs.element_names():
            signs[name] = -signs[name]
            value = trial()
            if value > worst + 1e-9:
                worst = value
                changed = True
                print(f"sign search: {name} {signs[name]:+d} gives {worst:.4f} LSB", flush=True)
            else:
                signs[name] = -signs[name]
        if not changed:
            break
    return signs, worst


def main():
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Run every block at this corner, the trim code chosen at 1.2 V and 27 C
    runs = model_runs.parameter_runs(header_path, netlist, folder, vdd)
    print(f"trim_code = {runs['search']['code']}")
    print(f"stage 1 gain error at that code, expected from code {levels.TRIM_NOMINAL} "
          f"(no confirming run): {runs['search']['expected'] * 100:+.3f} %")
    print(f"stage 1 gain error at this corner by the trim points at code {levels.TRIM_NOMINAL}: "
          f"{runs['trim_gap_error_corner'] * 100:+.3f} %")
    weights = runs["weights"]
    print(f"trim weights at this corner, from the front run (codes "
          f"{' '.join(str(code) for code in weights['codes'])}, {weights['cycles']} cycles, "
          f"reltol {weights['reltol']:g}):")
    for code in weights["codes"]:
        print(f"  gain error at code {code:2d}: {weights['errors'][code] * 100:+.4f} %")
    for bit, weight in enumerate(weights["weights"]):
        print(f"  trim_weight_{bit} = {weight * 100:.4f} % ({weight / 2 ** bit * 100:.4f} % a unit, "
              f"drawn {levels.TRIM_STEP * 100:.4f} %)")
    count = converter.fixture_transistors(netlist)
    print(f"front run: {weights['iterations']:.0f} Newton iterations over {weights['cycles']} cycles "
          f"({weights['iterations'] / weights['cycles']:.0f} a cycle) on {count} transistors, "
          f"{weights['iterations'] * count:.3e} device-iterations")

    # Take every random part at its worst sign
    work = folder / "model"
    signs, searched = worst_signs(runs, work)
    parameters = model_runs.with_random_parts(runs, signs)
    sources = dict(runs["sources"])
    for name in model_runs.element_names():
        if name.startswith("mismatch_"):
            sources[name] = (f"3 sigma of the MIM matching ({runs['mim_coefficient']:g} um, "
                             f"read from {runs['mim_library']}), sign {signs[name]:+d}")
        else:
            budget = (model_runs.FLASH_BUDGET if name.startswith("flash_") else model_runs.SUBADC_BUDGET) * 1e3
            budget = f"{budget:g} mV"
            sources[name] = f"thresholds plus the {budget} budget, sign {signs[name]:+d}"
    sources["trim_code"] = "trim of the mismatched stage 1 at 1.2 V and 27 C"
    for sign in (-1, 1):
        part = dict(parameters)
        part["mismatch_1"] = sign * model_runs.CAPACITOR_SIGMAS * runs["ratio_sigma"][1]
        part["trim_code"] = float(trim.choose_code(model_runs.part_untrimmed(runs, part)))
        print(f"trim of a stage 1 at {sign * model_runs.CAPACITOR_SIGMAS:+.0f} sigma: gain error "
              f"at code {levels.TRIM_NOMINAL} {model_runs.part_untrimmed(runs, part) * 100:+.3f} %, "
              f"code {int(part['trim_code'])}, left at {model_runs.part_trimmed(runs, part) * 100:+.3f} %")
    print(f"trim of the mismatched part: gain error at code {levels.TRIM_NOMINAL} "
          f"{model_runs.part_untrimmed(runs, parameters) * 100:+.3f} %, code "
          f"{int(parameters['trim_code'])}, left at "
          f"{model_runs.part_trimmed(runs, parameters) * 100:+.3f} % by the measured weights")

    # Measure the model with seeded kT/C noise
    print(f"model: ramp of {model.HITS_PER_CODE} hits a code and a sine of "
          f"{model.SINE_SAMPLES} samples at {corner}", flush=True)
    worst, at, missing, counts = ramp_figures(parameters, work, noise=True)
    empty = [code for code, count in enumerate(counts) if count == 0]
    sine = model.codes(parameters, model.sine_inputs(), noise=True, folder=work)
    sndr, sfdr = model.spectrum_figures(sine, model.SINE_CYCLES)

    print("parameters (name, value, run):")
    for name in model.NAMES:
        print(f"  {name:16s} {parameters[name]: .6e}  {sources.get(name, 'fixed')}")
    print(f"largest |DNL| without noise in the sign search: {searched:.4f} LSB")
    print(f"largest |DNL| at code {at}")
    if empty:
        print(f"codes never produced: {' '.join(str(code) for code in empty)}")
    print(f"dnl_lsb = {worst:.4f}")
    print(f"missing_codes = {missing}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, model.ModelError, model_runs.ParameterError,
            converter.RampError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
