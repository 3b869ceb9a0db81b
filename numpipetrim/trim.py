"""Stage-1 gain trim: residue gap at the upper transition and the code that cancels it."""

import math
from dataclasses import dataclass

from . import levels, linear, spice

# DC inputs around the upper stage-1 transition at +Vref/4
TRANSITION = levels.VREF / 4
OFFSETS = (-0.090, -0.060, 0.060, 0.090)
POINTS = tuple(TRANSITION + offset for offset in OFFSETS)
CYCLES_PER_POINT = 2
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


def choose_code(error, measured_code=levels.TRIM_NOMINAL, step=levels.TRIM_CODE_STEP):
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


def trim_sources(code):
    """Static trim bits of CODE, each through 1 kohm."""
    return "\n".join(
        f"vtrim{bit} trim{bit}_src 0 {{{'vdd' if value else '0'}}}\nrtrim{bit} trim{bit}_src trim{bit} 1k"
        for bit, value in enumerate(code_bits(code)))


def fixture_deck(header, netlist, title, pwl_p, pwl_n, sources, stop, reltol, table):
    """Deck of the stage-1 bench, loaded by stage 2, with the given inputs and trim sources."""
    root = spice.project_root()
    period = levels.PERIOD
    high = period * 0.5
    return f"""* {title}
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
{sources}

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
rusage totiter
set wr_singlescale
set wr_vecnames
wrdata {table} v(outp) v(outn) v(qh) v(ql) v(xdut.p2e)
.endc
.end
"""


def stage1_deck(header, netlist, code, reltol=1e-3):
    """Deck of the stage-1 bench, loaded by stage 2, stepping through the four DC points."""
    period = levels.PERIOD
    edge = 1e-9
    pwl_p, pwl_n = input_pwl(1, edge), input_pwl(-1, edge)
    stop = (STARTUP_CYCLES + CYCLES_PER_POINT * len(POINTS)) * period + 5e-9
    return fixture_deck(header, netlist, f"stage-1 trim bench at code {code}", pwl_p, pwl_n,
                        trim_sources(code), stop, reltol, "stage1.txt")


def cycle_point(table, ends, cycle, vin, vdd, name, period=levels.PERIOD):
    """Residue and stage-1 decision of CYCLE, read just before its amplifying phase ends."""
    time = table["time"]
    # the amplifying phase of a cycle ends at the next rising edge of clk
    window = [t for t in ends if (cycle + 0.9) * period < t < (cycle + 1.2) * period]
    if len(window) != 1:
        raise TrimError(f"{name}: found {len(window)} ends of the amplifying phase "
                        f"near {(cycle + 1) * period * 1e9:.0f} ns")
    when = window[0] - 0.2e-9
    residue = (spice.value_at(time, table["v(outp)"], when)
               - spice.value_at(time, table["v(outn)"], when))
    high = spice.value_at(time, table["v(qh)"], when) > vdd / 2
    low = spice.value_at(time, table["v(ql)"], when) > vdd / 2
    return Point(vin, residue, int(high) + int(low) - 1)


def read_points(table, vdd, period=levels.PERIOD):
    """Residue and stage-1 decision at the end of the last amplifying phase of each point."""
    ends = spice.crossings(table["time"], table["v(xdut.p2e)"], vdd / 2, "fall")
    points = []
    for index, vin in enumerate(POINTS):
        last_cycle = STARTUP_CYCLES + CYCLES_PER_POINT * (index + 1) - 1
        points.append(cycle_point(table, ends, last_cycle, vin, vdd, f"point {index}", period))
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


def expected_error(untrimmed, code, measured_code=levels.TRIM_NOMINAL, step=levels.TRIM_CODE_STEP):
    """Gain error at CODE expected from the one measured at MEASURED_CODE, one step a code."""
    return untrimmed + (code - measured_code) * step


def pick(header_path, netlist, folder, vdd=levels.VDD, temp=27):
    """Measure at code 8 and pick the code, without the confirming run."""
    header = spice.header_text(header_path, temp=temp, vdd=vdd)
    print(f"trim search at {vdd:g} V, {temp:g} C", flush=True)
    points = measure(header, netlist, levels.TRIM_NOMINAL, folder, vdd)
    return header, points, picked(points)


def picked(points):
    """Code picked from the four points measured at code 8, without a confirming run."""
    untrimmed = gain_error(points)
    code = choose_code(untrimmed)
    print(f"  gain error at code {levels.TRIM_NOMINAL}: {untrimmed * 100:+.3f} %, chosen code {code}",
          flush=True)
    return {"code": code, "untrimmed": untrimmed, "trimmed": None,
            "expected": expected_error(untrimmed, code), "residue_mismatch_mv": points[0].residue * 1e3}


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


# Bank weights: one run that steps the trim code. Every code gets one point on each side
# of the transition, and the last code two more that give the slope. Each point is held
# for CYCLES_PER_POINT cycles, as in the trim deck, and read in its last cycle: with
# one-cycle points the gain errors at ss_cold came out up to 0.6 % off those of the trim
# deck, worst at the first point after a code change.

WEIGHT_CODES = (9, 10, 12, 0, 8)
PAIR = (POINTS[1], POINTS[2])
SLOPE_POINTS = (POINTS[0], POINTS[3])
STEP_AT = 0.75
CODE_CHANGE_AT = 5e-9
WEIGHT_COLUMNS = ["time", "v(outp)", "v(outn)", "v(qh)", "v(ql)", "v(xdut.p2e)"]


def weight_schedule(codes=WEIGHT_CODES):
    """Trim code and DC input of every cycle: start-up, the pair at each code, then the
    slope points at the last code.

    The start-up ends on the upper point of the pair, so that every pair follows the same
    input and OTA A carries the same residue into it.
    """
    if len(set(codes)) != len(codes) or not codes:
        raise TrimError(f"the codes {list(codes)} must be given once each")
    for code in codes:
        code_bits(code)
    held = [(code, vin) for code in codes for vin in PAIR] + [(codes[-1], vin) for vin in SLOPE_POINTS]
    rows = [(codes[0], PAIR[1])] * STARTUP_CYCLES
    for row in held:
        rows += [row] * CYCLES_PER_POINT
    return rows


def read_cycles(codes=WEIGHT_CODES):
    """Cycles of the weights run whose residue is read: the last cycle of each held point."""
    schedule = weight_schedule(codes)
    return [cycle for cycle in range(STARTUP_CYCLES, len(schedule))
            if cycle == len(schedule) - 1 or schedule[cycle + 1] != schedule[cycle]]


def staircase(values, sign, period=levels.PERIOD, edge=1e-9):
    """One input side, a value a cycle, each set in the amplifying phase before its cycle."""
    def level(vin):
        return levels.VCM + sign * vin / 2

    rows = [(0.0, level(values[0]))]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        start = (index - 1 + STEP_AT) * period
        rows.append((start, level(values[index - 1])))
        rows.append((start + edge, level(values[index])))
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in rows)


def bit_pwl(bits, period=levels.PERIOD, edge=1e-9):
    """One trim bit, a level a cycle, each change early in that cycle's sampling phase."""
    def level(bit):
        return "{vdd}" if bit else "0"

    rows = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start = index * period + CODE_CHANGE_AT
        rows.append((start, level(bits[index - 1])))
        rows.append((start + edge, level(bits[index])))
    return " ".join(f"{time:.6e} {value}" for time, value in rows)


def stepped_trim_sources(schedule, period=levels.PERIOD):
    """Trim bits that follow the code of each cycle of SCHEDULE ((code, input) rows), each
    through 1 kohm."""
    sources = []
    for bit in range(4):
        levels_of_bit = [code_bits(code)[bit] for code, _ in schedule]
        sources.append(f"vtrim{bit} trim{bit}_src 0 pwl({bit_pwl(levels_of_bit, period)})\n"
                       f"rtrim{bit} trim{bit}_src trim{bit} 1k")
    return "\n".join(sources)


def weights_deck(header, netlist, codes=WEIGHT_CODES, reltol=1e-3, period=levels.PERIOD):
    """Deck of the stage-1 bench that steps the trim code, with a point each side of the
    transition at every code."""
    schedule = weight_schedule(codes)
    inputs = [vin for _, vin in schedule]
    stop = len(schedule) * period + 5e-9
    title = f"stage-1 trim weights at codes {' '.join(str(code) for code in codes)}"
    return fixture_deck(header, netlist, title, staircase(inputs, 1, period),
                        staircase(inputs, -1, period), stepped_trim_sources(schedule, period),
                        stop, reltol, "weights.txt")


def read_code_points(table, vdd, codes=WEIGHT_CODES, period=levels.PERIOD):
    """The points of each code, read at the end of the amplifying phase of their last cycle."""
    schedule = weight_schedule(codes)
    ends = spice.crossings(table["time"], table["v(xdut.p2e)"], vdd / 2, "fall")
    found = {code: [] for code in codes}
    for cycle in read_cycles(codes):
        code, vin = schedule[cycle]
        name = f"code {code} point {len(found[code])}"
        found[code].append(cycle_point(table, ends, cycle, vin, vdd, name, period))
    return found


def least_squares(rows, targets, what="the measured codes don't give every bit's weight"):
    """Coefficients of TARGETS on the columns of ROWS; fails with WHAT where they are not determined."""
    try:
        return linear.least_squares(rows, targets)
    except linear.SingularError:
        raise TrimError(what) from None


def code_errors(found, vref=levels.VREF):
    """Stage-1 gain error at each code, from the points of one run through the codes.

    The slope and the DAC step of the flip-around stage both follow (Cs + trim)/Cf, so at
    every code the residue is (1 + k + S/Vref) x - S d + o, with the loop-gain factor k
    shared by all codes and the step S and offset o of each code. The gap at the
    transition is S. Each point must lie on its side of the transition by its decision.
    Returns the error S/Vref - 1 of each code, k and the rms residual of the fit.
    """
    codes = list(found)
    for code in codes:
        for index, point in enumerate(found[code]):
            wanted = 0 if point.vin < TRANSITION * vref / levels.VREF else 1
            if point.decision != wanted:
                side = "below" if wanted == 0 else "above"
                raise TrimError(f"code {code} point {index} at {point.vin * 1e3:.1f} mV decided "
                                f"{point.decision}, but it lies {side} the transition and must "
                                f"decide {wanted}")
    rows, targets = [], []
    for position, code in enumerate(codes):
        for point in found[code]:
            steps = [0.0] * len(codes)
            offsets = [0.0] * len(codes)
            steps[position] = point.vin / vref - point.decision
            offsets[position] = 1.0
            rows.append([point.vin] + steps + offsets)
            targets.append(point.residue - point.vin)
    if len(rows) <= len(rows[0]) - 1:
        raise TrimError(f"{len(rows)} points for {len(rows[0])} unknowns; no code has its slope")
    solution = least_squares(rows, targets, "the points don't give the slope and every step")
    errors = {code: solution[1 + position] / vref - 1.0 for position, code in enumerate(codes)}
    misfit = [sum(c * x for c, x in zip(solution, row)) - target for row, target in zip(rows, targets)]
    return errors, solution[0], math.sqrt(sum(e * e for e in misfit) / len(misfit))


def bit_weights(errors):
    """Gain-error weight of each trim bit and the error at code 0, from the errors by code.

    The fit is error = base + sum of weight times bit, which holds where the bank adds its
    groups linearly. It needs at least five codes that set and clear every bit. Returns the
    weights (bit 0 first), the base and the largest departure of a measured code from the fit.
    """
    codes = sorted(errors)
    if len(codes) < 5:
        raise TrimError(f"{len(codes)} codes measured, at least 5 needed for four weights")
    rows = [[1.0] + [float(bit) for bit in code_bits(code)] for code in codes]
    targets = [errors[code] for code in codes]
    coefficients = least_squares(rows, targets)
    departure = max(abs(sum(c * x for c, x in zip(coefficients, row)) - target)
                    for row, target in zip(rows, targets))
    return coefficients[1:], coefficients[0], departure


def code_steps(weights):
    """Change of gain error from each code to the next, 0 to 1 up to 14 to 15, from the weights."""
    if len(weights) != 4:
        raise TrimError(f"{len(weights)} bit weights, expected 4")
    steps = []
    for code in range(levels.TRIM_MAX):
        now, after = code_bits(code), code_bits(code + 1)
        steps.append(sum(weight * (b - a) for weight, a, b in zip(weights, now, after)))
    return steps


def binary_shares(weights):
    """Each bit's weight over its binary share, in gain error a code."""
    return [weight / 2 ** bit for bit, weight in enumerate(weights)]


def trim_change(weights, code, reference):
    """Gain-error change from code REFERENCE to CODE, from the bit weights."""
    return sum(weight * (b - a) for weight, a, b in zip(weights, code_bits(reference), code_bits(code)))


def measure_weights(header, netlist, folder, vdd, codes=WEIGHT_CODES):
    """Gain error at each code and each bit's weight, from one run of the weights deck."""
    text, reltol = spice.run_with_retry(
        lambda tolerance: weights_deck(header, netlist, codes, tolerance), folder, "weights")
    iterations = spice.printed_values(text, ["Total iterations"])["Total iterations"]
    table = spice.read_table(f"{folder}/weights.txt", WEIGHT_COLUMNS)
    result = weight_figures(table, vdd, codes)
    result.update(cycles=len(weight_schedule(codes)), reltol=reltol, iterations=iterations)
    return result


def weight_figures(table, vdd, codes=WEIGHT_CODES):
    """Gain error at each code and each bit's weight, from a record of the weights schedule."""
    found = read_code_points(table, vdd, codes)
    for code in codes:
        for index, point in enumerate(found[code]):
            print(f"  code {code:2d} point {index}: vin {point.vin * 1e3:7.1f} mV, "
                  f"residue {point.residue * 1e3:9.3f} mV, decision {point.decision:+d}", flush=True)
    errors, factor, rms = code_errors(found)
    for code in codes:
        print(f"  gain error at code {code:2d}: {errors[code] * 100:+.4f} %", flush=True)
    print(f"  loop-gain factor {factor:+.6f}, fit rms {rms * 1e6:.2f} uV", flush=True)
    weights, base, departure = bit_weights(errors)
    return {"errors": errors, "weights": weights, "base": base, "departure": departure,
            "factor": factor, "rms": rms, "codes": tuple(codes), "found": found}


def step_figures(weights):
    """Smallest and largest of the 15 code steps and the four weights over their binary shares."""
    values = code_steps(weights) + binary_shares(weights)
    return min(values), max(values)
