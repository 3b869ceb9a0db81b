"""Whole-converter ramp: deck, codes, error against an ideal converter, size and power."""

import math
import re
from pathlib import Path

from . import levels, spice
from .trim import code_bits

STARTUP_CYCLES = 10
SAMPLES = 128
LATENCY = 4
READ_DELAY = 20e-9
STEP_AT = 0.75
CENTRE_TOLERANCE_LSB = 0.05
SOURCES = ("vdda", "vddd", "vrefp", "vrefn", "vcm", "vcmi")
SOURCE_NODES = {"vdda": "vdda", "vddd": "vddd", "vrefp": "vrefp_src", "vrefn": "vrefn_src",
                "vcm": "vcm_src", "vcmi": "vcmi_src"}
ANALOG_COLUMNS = (["time", "v(vinp_src)", "v(vinn_src)", "v(clk)", "v(xdut.p1e)", "v(xdut.p2e)",
                   "v(xdut.outap)", "v(xdut.outan)"] + [f"v(raw{bit})" for bit in range(15)])
LOGIC_COLUMNS = ["time", "v(valid)"] + [f"v(d{bit})" for bit in range(8)]
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class RampError(RuntimeError):
    """The ramp record can't be judged."""


def ideal_code(vin, bits=levels.BITS, full_scale=levels.FULL_SCALE):
    """Code of an ideal converter for a differential input, full scale centred on zero."""
    codes = 2 ** bits
    code = math.floor((vin + full_scale / 2) / full_scale * codes)
    return max(0, min(codes - 1, code))


def worst_error(codes, ideal):
    """Largest |code - ideal| and the sample that has it."""
    if len(codes) != len(ideal) or not codes:
        raise RampError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    errors = [abs(code - want) for code, want in zip(codes, ideal)]
    worst = max(range(len(errors)), key=lambda index: errors[index])
    return errors[worst], worst


def sample_code(index):
    """Ideal code whose centre sample INDEX of the ramp sits on: every other code, 1 to 255."""
    return 2 * index + 1


def code_centre(code, full_scale=levels.FULL_SCALE, bits=levels.BITS):
    """Differential input at the centre of CODE of an ideal converter."""
    lsb = full_scale / 2 ** bits
    return -full_scale / 2 + (code + 0.5) * lsb


def sample_levels():
    """Input of each ramp sample: the centre of its code."""
    return [code_centre(sample_code(index)) for index in range(SAMPLES)]


def input_pwl(sign, period=levels.PERIOD, edge=1e-9):
    """One input side as a staircase ramp, one step a cycle.

    Each step lands in the middle of the amplifying phase, while the input switches are
    open, so the input is flat through the whole sampling phase of its cycle.
    """
    steps = sample_levels()
    rows = [(0.0, levels.VCM + sign * steps[0] / 2)]
    for index in range(1, SAMPLES):
        start = (STARTUP_CYCLES + index - 1) * period + STEP_AT * period
        rows.append((start, levels.VCM + sign * steps[index - 1] / 2))
        rows.append((start + edge, levels.VCM + sign * steps[index] / 2))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in rows)


def check_centred(samples, tolerance=CENTRE_TOLERANCE_LSB):
    """Fail unless each sampled input lies at the centre of its own code within TOLERANCE."""
    if len(samples) != SAMPLES:
        raise RampError(f"{len(samples)} samples, expected {SAMPLES}")
    for index, (vin, _) in enumerate(samples):
        offset = (vin - code_centre(sample_code(index))) / levels.LSB
        if abs(offset) > tolerance:
            raise RampError(f"sample {index}: input {vin * 1e3:.3f} mV lies {offset:+.3f} LSB "
                            f"from the centre of code {sample_code(index)}")


def converter_deck(header, netlist, code, vdd, reltol=1e-3, period=levels.PERIOD):
    """Deck of the whole analog converter through the ramp, recording the stage decisions."""
    root = spice.project_root()
    start = STARTUP_CYCLES * period
    stop_ramp = (STARTUP_CYCLES + SAMPLES) * period
    cycles = STARTUP_CYCLES + SAMPLES + LATENCY
    stop = cycles * period + 30e-9
    bits = code_bits(code)
    trim_sources = "\n".join(
        f"vtrim{bit} trim{bit}_src 0 {{{'vdd' if value else '0'}}}\nrtrim{bit} trim{bit}_src trim{bit} 1k"
        for bit, value in enumerate(bits))
    raw = " ".join(f"raw{bit}" for bit in range(15))
    half = period / 2
    vinp, vinn = input_pwl(1, period), input_pwl(-1, period)
    saves = " ".join(ANALOG_COLUMNS[1:])
    measures = "\n".join(
        [f"meas tran i_{name} avg i({name}) from={start:.4e} to={stop_ramp:.4e}" for name in SOURCES]
        + [f"meas tran v_{name} avg v({SOURCE_NODES[name]}) from={start:.4e} to={stop_ramp:.4e}"
           for name in SOURCES])
    return f"""* numpipetrim converter ramp at trim code {code}
{header}
.include {netlist}
.include {root}/spice/numpipetrim.spice
.include {root}/spice/subadc.spice
.include {root}/spice/flash.spice

* supplies from a ramp with every capacitor discharged
{levels.supply_sources()}
vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {half - 100e-12:.4e} {period:.4e})
rclk clk_src clk 50
vinp vinp_src 0 pwl({vinp})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl({vinn})
rinn vinn_src vinn 50
{trim_sources}

xdut vinp vinn clk vrefp vrefn vcm vcmi ibias trim0 trim1 trim2 trim3 {raw} vdda vddd 0 numpipetrim_analog

* Pace the solver across the clock edges. A step of 0.3 ns to 0.4 ns into the phase
* edges let the Newton iteration diverge in the sub-ADC latches and decoders, and the
* kit's PSP model then returned NaN, from which ngspice can't recover. Allow 100
* iterations a timepoint, since the default 10 also stopped on those edges.
{spice.pacer_source(stop, period)}
.option method=gear reltol={reltol:g} itl4=100
.control
save {saves} {" ".join(f"v({node})" for node in SOURCE_NODES.values())} {" ".join(f"i({name})" for name in SOURCES)}
tran 1n {stop:.4e} 0 {spice.MAX_STEP} uic
rusage totiter accept rejected
let npoints = length(time)
echo "timepoints = $&npoints"
{measures}
set wr_singlescale
set wr_vecnames
wrdata ramp.txt {saves}
.endc
.end
"""


def digital_pwl(time, value, vdd, edge=50e-12):
    """Rebuild a logic waveform from its crossings of half supply, with sharp edges."""
    level = vdd if value[0] > vdd / 2 else 0.0
    rows = [(0.0, level)]
    rises = [(when, vdd) for when in spice.crossings(time, value, vdd / 2, "rise")]
    falls = [(when, 0.0) for when in spice.crossings(time, value, vdd / 2, "fall")]
    for when, new in sorted(rises + falls):
        if new == level:
            raise RampError(f"two {'rising' if new else 'falling'} crossings in a row at {when:.4e} s")
        start = max(when - edge / 2, rows[-1][0] + edge / 10)
        rows.append((start, level))
        rows.append((start + edge, new))
        level = new
    return " ".join(f"{when:.6e} {volts:g}" for when, volts in rows)


def logic_deck(table, cosim, vdd, period=levels.PERIOD):
    """Deck that runs the correction logic in Icarus, fed with the recorded clock and decisions.

    COSIM is the file name of the compiled logic in the run folder. ngspice lowercases
    sim_args, so a path with capitals would name no file, and ngspice then waits with no
    error instead of failing.
    """
    if not re.fullmatch(r"[a-z0-9_.]+", str(cosim)):
        raise RampError(f"compiled logic '{cosim}' must be a lowercase file name in the run folder")
    stop = table["time"][-1]
    reset = 2 * period + 10e-9
    sources = [f"vrst rst_n 0 pwl(0 0 {reset:.4e} 0 {reset + 100e-12:.4e} {vdd:g})",
               f"vclk clk 0 pwl({digital_pwl(table['time'], table['v(clk)'], vdd)})"]
    for bit in range(15):
        sources.append(f"vraw{bit} raw{bit} 0 pwl("
                       f"{digital_pwl(table['time'], table[f'v(raw{bit})'], vdd)})")
    raw_analog = " ".join(f"raw{bit}" for bit in reversed(range(15)))
    raw_digital = " ".join(f"draw{bit}" for bit in reversed(range(15)))
    outputs = " ".join(f"dd{bit}" for bit in reversed(range(8)))
    outputs_analog = " ".join(f"d{bit}" for bit in reversed(range(8)))
    saves = " ".join(LOGIC_COLUMNS[1:])
    return f"""* numpipetrim correction logic on the recorded decisions
{chr(10).join(sources)}

* correction logic in Icarus through d_cosim
aclkin [clk rst_n {raw_analog}] [dclk drst {raw_digital}] tologic
.model tologic adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)
alogic [dclk drst {raw_digital}] [{outputs} dvalid] correction
.model correction d_cosim simulation="ivlng" sim_args=["{cosim}"]
aout [{outputs} dvalid] [{outputs_analog} valid] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p)

.control
save {saves}
tran 0.5n {stop:.4e} 0 5n
rusage totiter
set wr_singlescale
set wr_vecnames
wrdata logic.txt {saves}
.endc
.end
"""


def sampling_instants(analog, vdd, period=levels.PERIOD):
    """Fall of p1e, where stage 1 samples, in the cycle of each ramp sample."""
    instants = spice.crossings(analog["time"], analog["v(xdut.p1e)"], vdd / 2, "fall")
    found = []
    for index in range(SAMPLES):
        cycle = STARTUP_CYCLES + index
        window = [t for t in instants if (cycle + 0.3) * period < t < (cycle + 0.8) * period]
        if len(window) != 1:
            raise RampError(f"sample {index}: found {len(window)} falls of p1e in cycle {cycle}")
        found.append(window[0])
    return found


def read_codes(analog, logic, vdd, period=levels.PERIOD):
    """Source input at each stage-1 sampling instant and the code that the logic gives for it.

    The input is read at the sources, ahead of their 50 ohm, because the node behind them
    carries the sampler's own kick at the instant it opens (up to 0.06 LSB at ff_cold).
    """
    time = analog["time"]
    samples = []
    for index, instant in enumerate(sampling_instants(analog, vdd, period)):
        cycle = STARTUP_CYCLES + index
        vin = (spice.value_at(time, analog["v(vinp_src)"], instant)
               - spice.value_at(time, analog["v(vinn_src)"], instant))
        when = (cycle + LATENCY) * period + READ_DELAY
        if spice.value_at(logic["time"], logic["v(valid)"], when) < vdd / 2:
            raise RampError(f"sample {index}: valid is low when its code is read")
        code = 0
        for bit in range(8):
            level = spice.value_at(logic["time"], logic[f"v(d{bit})"], when)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise RampError(f"sample {index}: output bit {bit} is at {level:.2f} V")
            code |= int(level > vdd / 2) << bit
        samples.append((vin, code))
    return samples


# Raw bits of each stage (upper, lower comparator), then the flash (f2, f1, f0)
STAGE_BITS = tuple((2 * stage + 1, 2 * stage) for stage in range(6)) + ((14, 13, 12),)
# Stage 2 reads the stage-1 residue as p2e falls; read it this long before, as the trim does
RESIDUE_BEFORE = 0.2e-9
DECISION_AFTER = 25e-9


def read_stages(analog, vdd, period=levels.PERIOD):
    """Raw bits of every stage and the flash for each sample, and its stage-1 residue.

    Stage k decides (k - 1) half cycles after stage 1 samples, and the flash three cycles
    after, so each group of raw bits is read DECISION_AFTER its strobe, well before the
    next. The stage-1 residue is read on OTA A's outputs just before p2e falls in the
    sample's cycle, when stage 2 samples it. The raw bits come as one 15-bit number in
    the order of the raw bus.
    """
    time = analog["time"]
    falls = spice.crossings(time, analog["v(xdut.p2e)"], vdd / 2, "fall")
    rows = []
    for index, instant in enumerate(sampling_instants(analog, vdd, period)):
        raw = 0
        for group, bits in enumerate(STAGE_BITS):
            when = instant + group * period / 2 + DECISION_AFTER
            for bit in bits:
                level = spice.value_at(time, analog[f"v(raw{bit})"], when)
                if 0.2 * vdd < level < 0.8 * vdd:
                    raise RampError(f"sample {index}: raw bit {bit} is at {level:.2f} V "
                                    f"{when * 1e9:.1f} ns into the record")
                raw |= int(level > vdd / 2) << bit
        cycle = STARTUP_CYCLES + index
        window = [t for t in falls if (cycle + 0.8) * period < t < (cycle + 1.2) * period]
        if len(window) != 1:
            raise RampError(f"sample {index}: found {len(window)} falls of p2e at the end of "
                            f"cycle {cycle}")
        when = window[0] - RESIDUE_BEFORE
        residue = (spice.value_at(time, analog["v(xdut.outap)"], when)
                   - spice.value_at(time, analog["v(xdut.outan)"], when))
        rows.append({"raw": raw, "residue": residue})
    return rows


def strobe_edge(bit):
    """Clock edge after which raw bit BIT changes: even stages decide after the rise, the rest after the fall."""
    if not 0 <= bit < 15:
        raise RampError(f"no raw bit {bit}")
    stage = bit // 2 + 1
    return "rise" if bit < 12 and stage % 2 == 0 else "fall"


def decision_delays(analog, vdd, skip_cycles=STARTUP_CYCLES):
    """Delay from the strobing clock edge to every raw edge after start-up, by that edge, in s."""
    time, clock = analog["time"], analog["v(clk)"]
    edges = {edge: spice.crossings(time, clock, vdd / 2, edge) for edge in ("rise", "fall")}
    if len(edges["rise"]) <= skip_cycles:
        raise RampError(f"only {len(edges['rise'])} rising clock edges in the record")
    start = edges["rise"][skip_cycles]
    delays = {"rise": [], "fall": []}
    for bit in range(15):
        strobe = strobe_edge(bit)
        value = analog[f"v(raw{bit})"]
        for direction in ("rise", "fall"):
            for when in spice.crossings(time, value, vdd / 2, direction):
                if when <= start:
                    continue
                before = [edge for edge in edges[strobe] if edge <= when]
                delays[strobe].append(when - before[-1])
    for strobe, found in delays.items():
        if not found:
            raise RampError(f"no raw edge after a {strobe} of the clock")
    return delays


def power_mw(values):
    """Power drawn from every supply and reference source, in mW."""
    total = 0.0
    for name in SOURCES:
        total += abs(values[f"v_{name}"] * values[f"i_{name}"])
    return total * 1e3


def logical_lines(text):
    """The lines of a netlist with each continuation (+) joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def transistor_count(texts, top):
    """Transistors under subcircuit TOP, with every instance expanded."""
    definitions = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                definitions[current] = []
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    definitions[current].append(names[-1].lower())
    if top.lower() not in definitions:
        raise RampError(f"no subcircuit {top} in the netlist")

    def count(name, depth=0):
        if depth > 20:
            raise RampError(f"subcircuit {name} nests too deep")
        total = 0
        for child in definitions[name]:
            if child in MOS_MODELS:
                total += 1
            elif child in definitions:
                total += count(child, depth + 1)
        return total

    return count(top.lower())


def netlist_texts(netlist):
    root = spice.project_root()
    paths = [Path(netlist)] + [root / "spice" / name
                               for name in ("numpipetrim.spice", "subadc.spice", "flash.spice")]
    for path in paths:
        if not path.is_file():
            raise RampError(f"missing netlist {path}")
    return [path.read_text() for path in paths]


def fixture_transistors(netlist):
    """Transistors of the stage-1 bench's fixture (stage 1 loaded by stage 2)."""
    texts = netlist_texts(netlist) + [(spice.project_root() / "benches" / "stage1.spice").read_text()]
    return transistor_count(texts, "stage1_fixture")
