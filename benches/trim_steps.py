#!/usr/bin/env python3
"""Trim steps bench: each bit's weight and every step of the stage-1 trim bank."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numpipetrim import converter, spice, trim  # noqa: E402

# Codes 7 and 15 add nothing to the weights and show whether the bank adds its groups
CODES = trim.WEIGHT_CODES[:-1] + (7, 15) + trim.WEIGHT_CODES[-1:]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = spice.header_text(os.environ["SIGNOFF_HEADER"])

    # Measure the gain error at every code of the run
    print(f"trim_steps: codes {' '.join(str(code) for code in CODES)}, a point each side of the "
          f"transition at each and two more at code {CODES[-1]}", flush=True)
    result = trim.measure_weights(header, netlist, folder, vdd, CODES)
    weights = result["weights"]

    # Report the weights, then every step from them
    print("bit weights (gain error, least squares over the codes above):")
    for bit, (weight, share) in enumerate(zip(weights, trim.binary_shares(weights))):
        print(f"  bit {bit}: {weight * 100:+.4f} %, {share * 100:+.4f} % a code of its binary share")
    print("steps between neighbouring codes, from the weights, valid where the bank adds "
          "its groups linearly:")
    for code, step in enumerate(trim.code_steps(weights)):
        print(f"  code {code:2d} to {code + 1:2d}: {step * 100:+.4f} %")
    print("gain error by code, measured and from the weights:")
    for code in CODES:
        fitted = result["base"] + trim.trim_change(weights, code, 0)
        print(f"  code {code:2d}: measured {result['errors'][code] * 100:+.4f} %, "
              f"from the weights {fitted * 100:+.4f} %")
    low, high = trim.step_figures(weights)
    count = converter.fixture_transistors(netlist)
    print(f"superposition_departure_pct = {result['departure'] * 100:.4f}")
    print(f"cycles = {result['cycles']}")
    print(f"reltol = {result['reltol']:g}")
    print(f"transistors = {count}")
    print(f"iterations_per_cycle = {result['iterations'] / result['cycles']:.0f}")
    print(f"device_iterations = {result['iterations'] * count:.3e}")
    print(f"trim_step_min_pct = {low * 100:.4f}")
    print(f"trim_step_max_pct = {high * 100:.4f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, converter.RampError, KeyError) as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        sys.exit(1)
