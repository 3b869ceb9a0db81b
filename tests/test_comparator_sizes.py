"""Device sizes of the sub-ADC and flash comparators."""

from pathlib import Path

import pytest

from numpipetrim.netlist import NetlistError, joined_lines, subckt_devices, value

ROOT = Path(__file__).resolve().parents[1]

# sub-ADC comparator as characterised: device -> (w um, l um)
SUBADC_SIZES = {
    "XM1": (1.2, 1.0), "XM2": (1.2, 1.0), "XM3": (1.2, 1.0), "XM4": (1.2, 1.0),
    "XR1": (0.5, 76.0), "XR2": (0.5, 190.0), "XR3": (0.5, 190.0),
    "XM5": (1.0, 0.13), "XM6": (1.5, 0.4), "XM7": (1.5, 0.4),
    "XM8": (0.6, 0.2), "XM9": (0.6, 0.2), "XM10": (1.2, 0.2), "XM11": (1.2, 0.2),
    "XM12": (0.3, 0.13), "XM13": (0.3, 0.13), "XM14": (0.3, 0.13), "XM15": (0.3, 0.13),
    "XM16": (0.15, 0.13), "XM17": (0.3, 0.13), "XM18": (1.0, 0.13), "XM19": (1.0, 0.13),
    "XM20": (0.15, 0.13), "XM21": (0.3, 0.13), "XM22": (1.0, 0.13), "XM23": (1.0, 0.13),
}
# devices whose size the flash parameters may change
FLASH_SIZED = {"XM1", "XM2", "XM3", "XM4", "XR2", "XR3",
               "XM6", "XM7", "XM8", "XM9", "XM10", "XM11"}


def comparator_instances(text):
    """Parameter settings of every comparator instance in TEXT, in order."""
    found = []
    for line in joined_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if not positional or positional[-1] != "comparator":
            continue
        settings = {}
        for field in fields[1:]:
            if "=" in field:
                key, number = field.split("=", 1)
                settings[key.lower()] = number
        found.append((fields[0], settings))
    return found


def sizes(cell_text, settings):
    """(w, l) in um of every device of the comparator with SETTINGS."""
    params = {key: value(number) for key, number in settings.items()}
    devices = subckt_devices(cell_text, "comparator", params)
    result = {}
    for name, (_, _, values) in devices.items():
        if name.upper().startswith("XM") or name.upper().startswith("XR"):
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{name}: no w or l")
            result[name.upper()] = (round(values["w"] * 1e6, 4), round(values["l"] * 1e6, 4))
    return result


def cell_text():
    path = ROOT / "build" / "schematic" / "comparator.spice"
    if not path.is_file():
        raise NetlistError(f"missing netlist {path} (run make netlist)")
    return path.read_text()


def test_instances_are_read_with_their_settings():
    text = ("xa in ip r1 r2 s q qb vddd vss comparator scale=16 latch_scale=8\n"
            "* xb in ip r1 r2 s q qb vddd vss comparator scale=2\n"
            "xc in ip r1 r2 s q qb vddd vss decoder scale=4\n"
            "xd in ip r1 r2 s q qb vddd vss comparator\n")
    assert comparator_instances(text) == [("xa", {"scale": "16", "latch_scale": "8"}),
                                          ("xd", {})]


def test_a_missing_parameter_fails():
    text = (".subckt comparator inp q vss scale=1\n"
            "XM1 q inp vss vss sg13_lv_nmos w='1.2u*scale' l=pair_length ng=1 m=1\n"
            ".ends comparator\n")
    with pytest.raises(NetlistError):
        sizes(text, {})


def test_subadc_comparators_keep_their_sizes():
    text = cell_text()
    instances = comparator_instances((ROOT / "spice" / "subadc.spice").read_text())
    assert len(instances) == 2
    print(f"sub-ADC comparators: {[name for name, _ in instances]}")
    for name, settings in instances:
        assert sizes(text, settings) == SUBADC_SIZES, name


def test_flash_comparators_match_and_keep_the_strobe_load():
    text = cell_text()
    instances = comparator_instances((ROOT / "spice" / "flash.spice").read_text())
    assert len(instances) == 3
    resolved = [sizes(text, settings) for _, settings in instances]
    print(f"flash comparators: {[name for name, _ in instances]}")
    assert resolved[0] == resolved[1] == resolved[2]
    for device, size in resolved[0].items():
        if device not in FLASH_SIZED:
            assert size == SUBADC_SIZES[device], device
    # the flash pairs are larger than the sub-ADC ones, never smaller
    pair_area = resolved[0]["XM1"][0] * resolved[0]["XM1"][1]
    assert pair_area > 1.2 * 1.0
