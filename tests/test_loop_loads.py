"""Comparator loads of the loop bench against the sub-ADC and flash levels."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"^x\w+\s.*\bcomparator\b(.*)$", re.IGNORECASE | re.MULTILINE)


def comparator_parameters(text):
    """Parameter strings of every comparator instance, in order."""
    return [" ".join(found.split()) for found in INSTANCE.findall(text)]


def test_reader_finds_parameters():
    text = "xa in ip r1 r2 s q qb vddd vss comparator scale=8 load_length=150u\n" \
           "xb in ip r1 r2 s q qb vddd vss comparator  scale=1\n* xc comparator scale=2\n"
    assert comparator_parameters(text) == ["scale=8 load_length=150u", "scale=1"]


def test_loop_bench_loads_as_the_converter():
    loop = comparator_parameters((ROOT / "benches" / "loop.sp").read_text())
    subadc = comparator_parameters((ROOT / "spice" / "subadc.spice").read_text())
    flash = comparator_parameters((ROOT / "spice" / "flash.spice").read_text())
    assert len(subadc) == 2 and len(flash) == 3
    # sub-ADCs 2 to 6 load the OTAs, then the flash behind stage 6
    assert loop == subadc * 5 + flash
