"""Stage-1 gain trim: residue gap at the upper transition and the code that cancels it."""

from dataclasses import dataclass

from . import levels, spice

# DC inputs around the upper stage-1 transition at +Vref/4
TRANSITION = levels.VREF / 4
OFFSETS = (-0.090, -0.060, 0.060, 0.090)
POINTS = tuple(TRANSITION + offset for offset in OFFSETS)
CYCLES_PER_POINT = 3
STARTUP_CYCLES = 10


class TrimError(RuntimeError):
    """The trim measurement can't give a code."""


@dataclass
class Point:
    vin: float
    residue: float
    decision: int


def gain_error(points, vref=levels.VREF):
    """Stage-1 gain error from the four points: residue gap at the transition over Vref, less one."""
    if len(points) != 4:
        raise TrimError(f"expected 4 points, got {len(points)}")
    for index, point in enumerate(points):
        wanted = 0 if index < 2 else 1
        if point.decision != wanted:
            side = "below" if wanted == 0 else "above"
            raise TrimError(f"point {index} at {point.vin * 1e3:.1f} mV decided {point.decision}, "
                            f"but it lies {side} the transition and must decide {wanted}")
    lower, upper = points[:2], points[2:]
    for pair in (lower, upper):
        if pair[1].vin <= pair[0].vin:
            raise TrimError("the two points of a side must rise in input")
    transition = TRANSITION * vref / levels.VREF

    def at_transition(pair):
        slope = (pair[1].residue - pair[0].residue) / (pair[1].vin - pair[0].vin)
        return pair[0].residue + slope * (transition - pair[0].vin)

    gap = at_transition(lower) - at_transition(upper)
    return gap / vref - 1.0


def choose_code(error, measured_code=levels.TRIM_NOMINAL, step=levels.TRIM_STEP):
    """Code nearest to zero gain error, clamped to the bank's range."""
    code = measured_code - round(error / step)
    return max(0, min(levels.TRIM_MAX, code))


def code_bits(code):
    if not 0 <= code <= levels.TRIM_MAX:
        raise TrimError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in range(4)]


def input_pwl(sign, edge, period=levels.PERIOD):
    """One input side stepping through the points, each change just after a rising clock edge."""
    def level(vin):
        return levels.VCM + sign * vin / 2

    rows = [(0.0, level(POINTS[0]))]
    for index in range(1, len(POINTS)):
        start = (STARTUP_CYCLES + CYCLES_PER_POINT * index) * period + 2e-9
        rows.append((start, level(POINTS[index - 1])))
        rows.append((start + edge, level(POINTS[index])))
    return " ".join(f"{time:.4e} {value:.6f}" for time, value in rows)


def stage1_deck(header, netlist, code, reltol=1e-3):
    """Deck of the stage-1 bench, loaded by stage 2, stepping through the four DC points."""
    root = spice.project_root()
    period = levels.PERIOD
    high = period * 0.5
    edge = 1e-9
    pwl_p, pwl_n = input_pwl(1, edge), input_pwl(-1, edge)
    stop = (STARTUP_CYCLES + CYCLES_PER_POINT * len(POINTS)) * period + 5e-9
    bits = code_bits(code)
    trim_sources = "\n".join(
        f"vtrim{bit} trim{bit}_src 0 {{{'vdd' if value else '0'}}}\nrtrim{bit} trim{bit}_src trim{bit} 1k"
        for bit, value in enumerate(bits))
    return f"""* stage-1 trim bench at code {code}
{header}
.include {netlist}
.include {root}/spice/numpipetrim.spice
.include {root}/spice/subadc.spice
.include {root}/benches/stage1.spice

* supplies from a ramp with every capacitor discharged
{levels.supply_sources()}
vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {high - 100e-12:.4e} {period:.4e})
rclk clk_src clk 50
vinp vinp_src 0 pwl({pwl_p})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl({pwl_n})
rinn vinn_src vinn 50
{trim_sources}

xdut vinp vinn clk vrefp vrefn vcm vcmi ibias trim0 trim1 trim2 trim3 outp outn qh ql
+ vdda vddd 0 stage1_fixture

* Pace the solver across the clock edges. A step of 0.3 ns to 0.4 ns into the phase
* edges let the Newton iteration diverge in the sub-ADC latches and decoders, and the
* kit's PSP model then returned NaN, from which ngspice can't recover. Allow 100
* iterations a timepoint, since the default 10 also stopped on those edges.
{spice.pacer_source(stop, period)}
.option method=gear reltol={reltol:g} itl4=100
.control
save v(outp) v(outn) v(qh) v(ql) v(xdut.p2e)
tran 1n {stop:.4e} 0 {spice.MAX_STEP} uic
set wr_singlescale
set wr_vecnames
wrdata stage1.txt v(outp) v(outn) v(qh) v(ql) v(xdut.p2e)
.endc
.end
"""


def read_points(table, vdd, period=levels.PERIOD):
    """Residue and stage-1 decision at the end of the last amplifying phase of each point."""
    time = table["time"]
    ends = spice.crossings(time, table["v(xdut.p2e)"], vdd / 2, "fall")
    points = []
    for index, vin in enumerate(POINTS):
        last_cycle = STARTUP_CYCLES + CYCLES_PER_POINT * (index + 1) - 1
        # the amplifying phase of a cycle ends at the next rising edge of clk
        window = [t for t in ends if (last_cycle + 0.9) * period < t < (last_cycle + 1.2) * period]
        if len(window) != 1:
            raise TrimError(f"point {index}: found {len(window)} ends of the amplifying phase "
                            f"near {(last_cycle + 1) * period * 1e9:.0f} ns")
        when = window[0] - 0.2e-9
        residue = (spice.value_at(time, table["v(outp)"], when)
                   - spice.value_at(time, table["v(outn)"], when))
        high = spice.value_at(time, table["v(qh)"], when) > vdd / 2
        low = spice.value_at(time, table["v(ql)"], when) > vdd / 2
        decision = int(high) + int(low) - 1
        points.append(Point(vin, residue, decision))
    return points


def measure(header, netlist, code, folder, vdd):
    name = f"stage1_code{code}"
    _, reltol = spice.run_with_retry(lambda tolerance: stage1_deck(header, netlist, code, tolerance),
                                     folder, name)
    table = spice.read_table(f"{folder}/stage1.txt",
                             ["time", "v(outp)", "v(outn)", "v(qh)", "v(ql)", "v(xdut.p2e)"])
    points = read_points(table, vdd)
    for index, point in enumerate(points):
        print(f"  code {code} point {index}: vin {point.vin * 1e3:7.1f} mV, "
              f"residue {point.residue * 1e3:8.2f} mV, decision {point.decision:+d}, reltol {reltol:g}",
              flush=True)
    return points


def expected_error(untrimmed, code, measured_code=levels.TRIM_NOMINAL, step=levels.TRIM_STEP):
    """Gain error at CODE expected from the one measured at MEASURED_CODE, one step a code."""
    return untrimmed + (code - measured_code) * step


def pick(header_path, netlist, folder, vdd=levels.VDD, temp=27):
    """Measure at code 8 and pick the code, without the confirming run."""
    header = spice.header_text(header_path, temp=temp, vdd=vdd)
    print(f"trim search at {vdd:g} V, {temp:g} C", flush=True)
    points = measure(header, netlist, levels.TRIM_NOMINAL, folder, vdd)
    untrimmed = gain_error(points)
    code = choose_code(untrimmed)
    print(f"  gain error at code {levels.TRIM_NOMINAL}: {untrimmed * 100:+.3f} %, chosen code {code}",
          flush=True)
    return header, points, {"code": code, "untrimmed": untrimmed, "trimmed": None,
                            "expected": expected_error(untrimmed, code),
                            "residue_mismatch_mv": points[0].residue * 1e3}


def search(header_path, netlist, folder, vdd=levels.VDD, temp=27):
    """Measure at code 8, pick the code, confirm it with one run; all in one mismatch draw."""
    header, points, picked = pick(header_path, netlist, folder, vdd, temp)
    code = picked["code"]
    untrimmed = picked["untrimmed"]

    # Take the run at code 8 as the confirmation when the code stays there, since a second
    # run of the same deck in the same draw would give the same figure.
    if code == levels.TRIM_NOMINAL:
        trimmed = untrimmed
        print(f"  gain error at code {code}: {trimmed * 100:+.3f} % (the run at code "
              f"{levels.TRIM_NOMINAL} confirms it)", flush=True)
    else:
        confirm = measure(header, netlist, code, folder, vdd)
        trimmed = gain_error(confirm)
        print(f"  gain error at code {code}: {trimmed * 100:+.3f} %", flush=True)
    return {"code": code, "untrimmed": untrimmed, "trimmed": trimmed,
            "expected": picked["expected"], "residue_mismatch_mv": points[0].residue * 1e3}
