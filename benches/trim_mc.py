#!/usr/bin/env python3
"""Trim search on one mismatch sample: gain error before and after trim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from numpipetrim import spice, trim  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"trim_mc: mismatch seed '{seed}'", flush=True)
    result = trim.search(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    print(f"trim_code = {result['code']}")
    print(f"gain_error_untrimmed_pct = {abs(result['untrimmed']) * 100:.4f}")
    print(f"gain_error_trimmed_pct = {abs(result['trimmed']) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, KeyError) as error:
        print(f"trim_mc: {error}", file=sys.stderr)
        sys.exit(1)
