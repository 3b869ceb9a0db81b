"""Clock phase loads of the clkgen bench against the converter's fan-out."""

import re
from collections import Counter
from pathlib import Path

import pytest

from numpipetrim.netlist import NetlistError, joined_lines, value

ROOT = Path(__file__).resolve().parents[1]
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOP = "numpipetrim_analog"
LEVELS = ("numpipetrim.spice", "subadc.spice", "flash.spice")
BENCH_TIES = {"tie_low": "low", "tie_high": "high", "tie_mid": "mid"}

# wire estimate of a phase: Metal3 trunk along the pipeline plus a branch into each cell
TRUNK_UM = 600
BRANCH_UM = 30
METAL3_FF_PER_UM = 0.183


def tie(net):
    """Level class of a converter net: a supply rail or a signal near mid-supply."""
    if net == "vss":
        return "low"
    if net in ("vdda", "vddd"):
        return "high"
    return "mid"


def definitions(texts):
    """Subcircuits by name: (ports, default parameters, instance lines)."""
    found = {}
    current = None
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = {}
                for word in words[2:]:
                    if "=" in word:
                        key, number = word.split("=", 1)
                        defaults[key.lower()] = value(number)
                current = words[1].lower()
                found[current] = (ports, defaults, [])
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword.startswith("x"):
                found[current][2].append(line)
    return found


def instance_fields(line):
    fields = re.findall(r"\S+='[^']*'|\S+", line)
    positional = [field for field in fields[1:] if "=" not in field]
    settings = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if not positional:
        raise NetlistError(f"instance without a model: {line!r}")
    return fields[0], positional[:-1], positional[-1].lower(), settings


def channel_tie(drain, source):
    """Level of a channel: a rail at either end pins it, else it sits with the signal."""
    ends = {tie(drain), tie(source)}
    for level in ("low", "high"):
        if level in ends:
            return level
    return "mid"


def mos_load(phase, path, model, settings, params, channel, bulk):
    try:
        width = value(settings["w"], params)
        length = value(settings["l"], params)
        fingers = int(round(value(settings.get("ng", "1"), params)))
        multiple = int(round(value(settings.get("m", "1"), params)))
    except KeyError as error:
        raise NetlistError(f"{path}: no {error.args[0]} on a MOS device") from None
    if multiple != 1:
        raise NetlistError(f"{path}: m={multiple} would hide devices from the count")
    return (phase, model, round(width * 1e6, 4), round(length * 1e6, 4), fingers,
            channel, bulk), path


def fanout(texts, top=TOP, phases=PHASES, driver="clkgen"):
    """Every MOS gate on a phase under TOP, as (phase, model, w um, l um, ng, channel, bulk).

    The DRIVER cell makes the phases and is the bench's own device under test, so its
    inner gates are not loads.
    """
    cells = definitions(texts)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    loads = []

    def walk(name, nets, params, path, depth):
        if depth > 20:
            raise NetlistError(f"{path} nests too deep")
        ports, defaults, lines = cells[name]
        scope = dict(defaults)
        scope.update(params)
        for line in lines:
            instance, local, model, settings = instance_fields(line)
            mapped = [nets.get(net, f"{path}.{net}" if path else net) for net in local]
            where = f"{path}.{instance}" if path else instance
            if model in MOS_MODELS:
                if len(mapped) != 4:
                    raise NetlistError(f"{where}: a MOS device needs four nets")
                drain, gate, source, bulk = mapped
                if gate in phases:
                    loads.append(mos_load(gate, where, model, settings, scope,
                                          channel_tie(drain, source), tie(bulk)))
                continue
            if model == driver:
                continue
            if model not in cells:
                if any(net in phases for net in mapped):
                    raise NetlistError(f"{where}: phase on {model}, which has no subcircuit")
                continue
            child_ports = cells[model][0]
            if len(child_ports) != len(mapped):
                raise NetlistError(f"{where}: {len(mapped)} nets for {len(child_ports)} ports")
            child_params = {key.lower(): value(text, scope) for key, text in settings.items()}
            walk(model, dict(zip(child_ports, mapped)), child_params, where, depth + 1)

    top_ports = cells[top][0]
    walk(top, {port: port for port in top_ports}, {}, "", 0)
    return loads


def converter_texts(root=ROOT):
    paths = sorted((root / "build" / "schematic").glob("*.spice"))
    paths += [root / "spice" / name for name in LEVELS]
    if not paths[:-len(LEVELS)]:
        raise NetlistError("no schematic netlists under build/schematic (run make netlist)")
    for path in paths:
        if not path.is_file():
            raise NetlistError(f"missing netlist {path}")
    return [path.read_text() for path in paths]


def bench_loads(text, phases=PHASES):
    """Kit MOS loads of a deck whose gates sit on phases, with the bench's tie nets."""
    loads = []
    for line in joined_lines(text):
        if not line.lower().startswith("x"):
            continue
        instance, nets, model, settings = instance_fields(line)
        if model not in MOS_MODELS or len(nets) != 4 or nets[1] not in phases:
            continue
        drain, gate, source, bulk = nets
        if drain != source or drain not in BENCH_TIES or bulk not in BENCH_TIES:
            raise NetlistError(f"{instance}: a load must tie drain and source to one of "
                               f"{', '.join(BENCH_TIES)}")
        loads.append(mos_load(gate, instance, model, settings, {},
                              BENCH_TIES[drain], BENCH_TIES[bulk]))
    return loads


def bench_wires(text, phases=PHASES):
    """Wire capacitance of each phase in a deck, from its cwire_PHASE line, in fF."""
    wires = {}
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower().startswith("cwire_"):
            if len(words) < 4 or words[1] not in phases:
                raise NetlistError(f"unreadable wire line {line!r}")
            if words[1] in wires:
                raise NetlistError(f"two wire loads on {words[1]}")
            wires[words[1]] = value(words[3]) * 1e15
    return wires


def wire_estimate(loads):
    """Estimated wire of each phase in fF, from the cells that its gates sit in."""
    cells = {}
    for (phase, *_), path in loads:
        cells.setdefault(phase, set()).add(path.rsplit(".", 1)[0])
    return {phase: (TRUNK_UM + BRANCH_UM * len(reached)) * METAL3_FF_PER_UM
            for phase, reached in cells.items()}


def load_difference(converter, bench):
    """Loads that the bench lacks or has in excess, one line each."""
    expected = Counter(key for key, _ in converter)
    found = Counter(key for key, _ in bench)
    lines = [f"bench lacks {key}" for key in sorted((expected - found).elements())]
    lines += [f"bench has extra {key}" for key in sorted((found - expected).elements())]
    return lines


def width_by_phase(loads):
    totals = Counter()
    for (phase, _, width, *_), _ in loads:
        totals[phase] += width
    return totals


# known answers on a small netlist

SMALL = """
.subckt leaf g d vss vdd scale=1
XMn d g vss vss sg13_lv_nmos w='2u*scale' l=0.13u ng=2 m=1
XMp d g vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMs d g mid vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
.subckt top p1 p2 vss vddd half=0.5
xa p1 n1 vss vddd leaf scale={half}
xb p2 n2 vss vddd leaf
.ends
"""


def test_small_netlist_known_answer():
    loads = fanout([SMALL], top="top", phases=("p1", "p2"))
    keys = sorted(key for key, _ in loads)
    print(keys)
    assert keys == sorted([
        ("p1", "sg13_lv_nmos", 1.0, 0.13, 2, "low", "low"),
        ("p1", "sg13_lv_pmos", 3.0, 0.13, 1, "high", "high"),
        ("p1", "sg13_lv_nmos", 1.0, 0.5, 1, "mid", "low"),
        ("p2", "sg13_lv_nmos", 2.0, 0.13, 2, "low", "low"),
        ("p2", "sg13_lv_pmos", 3.0, 0.13, 1, "high", "high"),
        ("p2", "sg13_lv_nmos", 1.0, 0.5, 1, "mid", "low"),
    ])
    assert width_by_phase(loads) == {"p1": pytest.approx(5.0), "p2": pytest.approx(6.0)}


def test_bench_loads_read_ties_and_reject_untied_devices():
    good = "xl1 tie_mid p1 tie_mid tie_low sg13_lv_nmos w=1u l=0.5u ng=1\n"
    assert [key for key, _ in bench_loads(good, phases=("p1",))] == [
        ("p1", "sg13_lv_nmos", 1.0, 0.5, 1, "mid", "low")]
    with pytest.raises(NetlistError, match="tie"):
        bench_loads("xl1 tie_mid p1 vss tie_low sg13_lv_nmos w=1u l=0.5u ng=1\n",
                    phases=("p1",))


def test_wire_estimate_counts_cells_not_gates():
    loads = fanout([SMALL], top="top", phases=("p1", "p2"))
    estimate = wire_estimate(loads)
    assert estimate["p1"] == pytest.approx((TRUNK_UM + BRANCH_UM) * METAL3_FF_PER_UM)
    assert estimate["p2"] == pytest.approx(estimate["p1"])
    assert bench_wires("cwire_p1 p1 vss 148f\n", phases=("p1",)) == {"p1": pytest.approx(148)}
    with pytest.raises(NetlistError, match="two wire"):
        bench_wires("cwire_p1 p1 vss 1f\ncwire_a p1 vss 2f\n", phases=("p1",))
    with pytest.raises(NetlistError):
        bench_wires("cwire_p1 p1 vss 14x8f\n", phases=("p1",))


def test_missing_subcircuit_or_garbled_size_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        fanout([SMALL], top="absent", phases=("p1",))
    broken = SMALL.replace("xb p2 n2 vss vddd leaf", "xb p2 n2 vss vddd leaf_gone")
    with pytest.raises(NetlistError, match="no subcircuit"):
        fanout([broken], top="top", phases=("p1", "p2"))
    garbled = SMALL.replace("w=3u", "w=3q")
    with pytest.raises(NetlistError):
        fanout([garbled], top="top", phases=("p1", "p2"))
    with pytest.raises(NetlistError, match="ports"):
        fanout([SMALL.replace("xb p2 n2 vss vddd leaf", "xb p2 n2 vss leaf")],
               top="top", phases=("p1", "p2"))


# the converter against the bench

def test_converter_fanout_matches_hand_count():
    widths = width_by_phase(fanout(converter_texts()))
    print({phase: round(widths[phase], 2) for phase in PHASES})
    # p2b: OTA switches 132, 66 and 33 um, even-stage samplers 24, 14.4 and 9.6 um,
    # three decoders 4.5 um each
    assert widths["p2b"] == pytest.approx(292.5)
    # p1b: bootstraps 10 um, CMFB references 12, 6 and 3 um, odd-stage samplers
    # 28.8 and 19.2 um, three decoders 4.5 um each
    assert widths["p1b"] == pytest.approx(92.5)
    for phase in PHASES:
        assert widths[phase] > 0, f"{phase} drives no gate"


def test_clkgen_bench_loads_match_converter():
    converter = fanout(converter_texts())
    bench_text = (ROOT / "benches" / "clkgen.sp").read_text()
    bench = bench_loads(bench_text)
    print(f"converter {len(converter)} gates, bench {len(bench)} loads")
    assert len(converter) > 100, "the converter's fan-out came out nearly empty"
    assert load_difference(converter, bench) == []

    # a dropped load and a resized one must both show
    lines = bench_text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("xl_p2b_"))
    dropped = "\n".join(lines[:first] + lines[first + 1:])
    assert len(load_difference(converter, bench_loads(dropped))) == 1
    resized = bench_text.replace(lines[first], re.sub(r"ng=\d+", "ng=9", lines[first]))
    assert len(load_difference(converter, bench_loads(resized))) == 2


def test_clkgen_bench_wires_match_estimate():
    expected = wire_estimate(fanout(converter_texts()))
    found = bench_wires((ROOT / "benches" / "clkgen.sp").read_text())
    print({phase: round(expected[phase], 1) for phase in PHASES})
    assert set(found) == set(PHASES), f"wire loads on {sorted(found)}"
    for phase in PHASES:
        assert found[phase] == pytest.approx(expected[phase], abs=1.0), phase
