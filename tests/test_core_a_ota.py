"""OTA A in core_a against the ota cell at scale 1."""

import math
from pathlib import Path

import pytest

from numpipetrim import netlist

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "schematic"


def ota_differences(core_text, ota_text):
    """Every way in which the OTA devices of core_a differ from those of ota at scale 1."""
    core = netlist.subckt_devices(core_text, "core_a")
    ota = {name: device for name, device in netlist.subckt_devices(ota_text, "ota", {"scale": 1.0}).items()
           if not name.lower().startswith("cwire")}
    differences = []
    for name, (nets, model, settings) in ota.items():
        if name not in core:
            differences.append(f"{name} is missing from core_a")
            continue
        core_nets, core_model, core_settings = core[name]
        if core_nets != nets or core_model != model:
            differences.append(f"{name}: core_a has {core_nets} {core_model}, ota {nets} {model}")
        for key in sorted(set(settings) | set(core_settings)):
            ours, theirs = core_settings.get(key), settings.get(key)
            if ours is None or theirs is None or not math.isclose(ours, theirs, rel_tol=1e-9):
                differences.append(f"{name}: {key} is {ours} in core_a and {theirs} in ota")

    # Catch a device added to the OTA of core_a alone
    inner = {net for nets, _, _ in ota.values() for net in nets}
    inner -= set(netlist.subckt_ports(ota_text, "ota")) | set(netlist.subckt_ports(core_text, "core_a"))
    for name, (nets, _, _) in core.items():
        if name not in ota and not name.lower().startswith("cwire") and inner & set(nets):
            differences.append(f"{name} sits on OTA net {sorted(inner & set(nets))} in core_a alone")
    return differences


@pytest.fixture(scope="module")
def netlists():
    paths = [SCHEMATIC / "core_a.spice", SCHEMATIC / "ota.spice"]
    for path in paths:
        if not path.exists():
            pytest.fail(f"{path} is missing: run make netlist")
    return [path.read_text() for path in paths]


def test_core_a_holds_the_ota_at_scale_one(netlists):
    core_text, ota_text = netlists
    assert ota_differences(core_text, ota_text) == []


def test_a_changed_width_is_found(netlists):
    core_text, ota_text = netlists
    changed = core_text.replace("XM_in_p foldp inp tail tail sg13_lv_pmos w=90u",
                                "XM_in_p foldp inp tail tail sg13_lv_pmos w=80u")
    assert changed != core_text
    assert any("XM_in_p: w" in line for line in ota_differences(changed, ota_text))


def test_a_moved_net_and_an_added_device_are_found(netlists):
    core_text, ota_text = netlists
    moved = core_text.replace("XR_z_p xp zp vss", "XR_z_p xn zp vss")
    assert moved != core_text
    assert any("XR_z_p" in line for line in ota_differences(moved, ota_text))
    added = core_text.replace(".ends", "XM_extra xp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends")
    assert any("XM_extra" in line for line in ota_differences(added, ota_text))


def test_a_missing_device_is_found(netlists):
    core_text, ota_text = netlists
    dropped = "\n".join(line for line in core_text.splitlines() if not line.startswith("XM_cm_hold"))
    assert "XM_cm_hold is missing from core_a" in ota_differences(dropped, ota_text)


def test_expressions_at_scale():
    assert netlist.value("'25.77u*sqrt(scale)'", {"scale": 4.0}) == pytest.approx(51.54e-6)
    assert netlist.value("'5u/scale'", {"scale": 0.5}) == pytest.approx(10e-6)
    assert netlist.value("1.5meg") == pytest.approx(1.5e6)
    assert netlist.value("2m") == pytest.approx(2e-3)
    with pytest.raises(netlist.NetlistError):
        netlist.value("'64u*size'", {"scale": 1.0})
