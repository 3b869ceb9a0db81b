"""Block runs that give the model its parameters at one corner."""

import math
import os
import re
from pathlib import Path

from . import levels, linear, model, spice, trim

STARTUP_CYCLES = 10
STEP_AT = 0.75
READ_BEFORE = 0.2e-9

# Stage 1 and 2 on the stage-1 bench: the four trim points and points that make
# stage 2 decide each way, ordered so that the residue left on OTA A varies
STAGE12_INPUTS = (0.010, -0.300, 0.190, 0.075, -0.160, 0.350, -0.010, -0.075, 0.160,
                  -0.120, 0.040, 0.300, -0.190, 0.120, -0.040, -0.350)
# Input of the cycle whose p2 is lengthened, after -0.35 V (a stage-1 step of 0.45 V)
SETTLE_INPUT = 0.075

# Stages 3 to 6 with their decisions from the bench
CHAIN_INPUTS = (0.05, -0.12, 0.15, -0.02, 0.09, -0.15, 0.12, -0.06, 0.02, -0.09, 0.14, -0.13,
                0.07, -0.04, -0.14, 0.03)
# The last two inputs and this one give every stage a step of at least 0.24 V into its long phase
CHAIN_SETTLE_INPUT = -0.12
RESIDUE_LIMIT = 0.32

# Noise integration band
NOISE_START = 1e3
NOISE_STOP = 1e11
BOLTZMANN = 1.380649e-23

STAGE_SCALES = {2: 1.0, 3: 0.6, 4: 0.6, 5: 0.4, 6: 0.4}
OTA_SCALES = {"a": 1.0, "b": 0.5, "c": 0.25}


class ParameterError(RuntimeError):
    """A block run gave no usable parameter."""


# Shared pieces of the decks

def supplies(vdd_expression="{vdd}"):
    return levels.supply_sources(vdd_expression)


def clock_source(long_high_cycle, long_low_cycle, period=levels.PERIOD):
    """10 MHz clock; the high phase of one cycle and the low phase of a later one are removed.

    Without the high phase of cycle N the p2 of cycle N - 1 lasts 150 ns, and without the
    low phase of cycle M the p1 of cycle M lasts 150 ns.
    """
    half = period / 2
    return f"""vclk clk_a 0 pulse(0 {{vdd}} 0 100p 100p {half - 100e-12:.4e} {period:.4e})
vdrop clk_b clk_a pulse(0 {{-vdd}} {long_high_cycle * period:.4e} 100p 100p {half - 100e-12:.4e} 1)
vfill clk_src clk_b pulse(0 {{vdd}} {long_low_cycle * period + half:.4e} 100p 100p {half - 100e-12:.4e} 1)
rclk clk_src clk 50"""


def staircase(values, sign, period=levels.PERIOD, edge=1e-9):
    """One input side, one value a cycle, changing in the amplifying phase."""
    rows = [(0.0, levels.VCM + sign * values[0] / 2)]
    for index in range(1, len(values)):
        start = (index - 1 + STEP_AT) * period
        rows.append((start, levels.VCM + sign * values[index - 1] / 2))
        rows.append((start + edge, levels.VCM + sign * values[index] / 2))
    return " ".join(f"{when:.6e} {value:.6f}" for when, value in rows)


def logic_pwl(levels_by_cycle, offset, vdd, period=levels.PERIOD, edge=100e-12):
    """A logic level for each cycle, changing OFFSET into the cycle."""
    rows = [(0.0, vdd * levels_by_cycle[0])]
    for index in range(1, len(levels_by_cycle)):
        if levels_by_cycle[index] == levels_by_cycle[index - 1]:
            continue
        start = index * period + offset
        rows.append((start, vdd * levels_by_cycle[index - 1]))
        rows.append((start + edge, vdd * levels_by_cycle[index]))
    return " ".join(f"{when:.6e} {value:g}" for when, value in rows)


def startup_inputs(level=0.39):
    """Start-up cycles between the ends of the range, LEVEL either side."""
    return [level if index % 2 else -level for index in range(STARTUP_CYCLES)]


def transient_control(stop, period, columns, reltol, table):
    return f"""{spice.pacer_source(stop, period)}
.option method=gear reltol={reltol:g} itl4=100
.control
save {" ".join(columns[1:])}
tran 1n {stop:.4e} 0 {spice.MAX_STEP} uic
rusage totiter
set wr_singlescale
set wr_vecnames
wrdata {table} {" ".join(columns[1:])}
.endc
.end
"""


def phase_ends(table, column, vdd, edge="fall"):
    return spice.crossings(table["time"], table[column], vdd / 2, edge)


def one_in(times, start, stop, what):
    found = [when for when in times if start < when < stop]
    if len(found) != 1:
        raise ParameterError(f"found {len(found)} {what} between {start * 1e9:.1f} ns "
                             f"and {stop * 1e9:.1f} ns")
    return found[0]


def differential(table, positive, negative, when):
    return (spice.value_at(table["time"], table[positive], when)
            - spice.value_at(table["time"], table[negative], when))


def decision(table, high, low, when, vdd):
    return (int(spice.value_at(table["time"], table[high], when) > vdd / 2)
            + int(spice.value_at(table["time"], table[low], when) > vdd / 2) - 1)


# Least squares

def fit(rows, targets):
    """Least-squares coefficients of TARGETS on the columns of ROWS, and the rms residual."""
    if len(rows) != len(targets) or len(rows) <= len(rows[0]):
        raise ParameterError(f"{len(rows)} points for {len(rows[0]) if rows else 0} coefficients")
    try:
        coefficients = linear.least_squares(rows, targets)
    except linear.SingularError:
        raise ParameterError("the fit has no unique solution; the points don't span it") from None
    errors = [sum(c * x for c, x in zip(coefficients, row)) - target
              for row, target in zip(rows, targets)]
    return coefficients, math.sqrt(sum(e * e for e in errors) / len(errors))


def stage_fit(inputs, decisions, residues, previous=None):
    """Gain, DAC step, offset and the share of the previous residue, from r = g x - s d + o + c p."""
    if len(set(decisions)) < 2:
        raise ParameterError(f"the stage decided only {sorted(set(decisions))}; no DAC step")
    rows = [[x, -d, 1.0] + ([p] if previous is not None else [])
            for x, d, p in zip(inputs, decisions, previous or [0.0] * len(inputs))]
    coefficients, rms = fit(rows, residues)
    share = coefficients[3] if previous is not None else 0.0
    return {"gain": coefficients[0], "step": coefficients[1], "offset": coefficients[2],
            "share": share, "rms": rms}


def settling_error(nominal, final, start):
    """Share of the step from the previous output still left at the nominal instant."""
    if abs(start - final) < 0.05:
        raise ParameterError(f"the settling step from {start:.4f} V to {final:.4f} V is under 50 mV")
    return (nominal - final) / (start - final)


def unsettled(fitted, error, previous_is_input):
    """Parameters before settling, given the fit at the nominal instant and the settling error.

    The model settles r toward its final value from the previous output p, so the fit
    measured (1 - e) (g x - s d + o + m p) + e p. Where p is the stage's own input, memory
    can't be told from gain and is left in the gain.
    """
    keep = 1.0 - error
    gain = fitted["gain"] / keep
    share = (fitted["share"] - error) / keep
    if previous_is_input:
        gain = (fitted["gain"] - error) / keep
        share = 0.0
    return {"gain": gain, "step": fitted["step"] / keep, "offset": fitted["offset"] / keep,
            "memory": share, "settling": error, "rms": fitted["rms"]}


# Stages 1 and 2 and the trim bank on the stage-1 bench, in one run: the weights
# schedule (start-up, a pair of points at each code, then the four trim points at code 8),
# then the stage-1 and stage-2 points at code 8 and the settling cycles. The stage is
# taken at code 8 and the model moves it to a part's code by the measured bit weights.

FRONT_COLUMNS = ["time", "v(outp)", "v(outn)", "v(qh)", "v(ql)", "v(xdut.q2h)", "v(xdut.q2l)",
                 "v(xdut.p2e)", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p1)"]
FRONT_CODE = levels.TRIM_NOMINAL


def front_schedule(codes=trim.WEIGHT_CODES):
    """Trim code and input of every cycle, the first cycle of the stage points and the
    cycle whose p2 is lengthened."""
    if codes[-1] != FRONT_CODE:
        raise ParameterError(f"the weights codes must end on code {FRONT_CODE}, where the stage "
                             f"points are taken, not on {codes[-1]}")
    rows = trim.weight_schedule(codes)
    first = len(rows)
    rows += [(FRONT_CODE, vin) for vin in STAGE12_INPUTS + (SETTLE_INPUT, SETTLE_INPUT, 0.0, 0.0)]
    return rows, first, first + len(STAGE12_INPUTS)


def front_deck(header, netlist, codes=trim.WEIGHT_CODES, reltol=1e-3, period=levels.PERIOD):
    root = spice.project_root()
    rows, _, long_cycle = front_schedule(codes)
    inputs = [vin for _, vin in rows]
    # clock: p2 of the settling cycle and the p1 after it last 150 ns
    stop = (long_cycle + 3) * period + 0.56 * period
    return f"""* model parameters: trim weights at codes {' '.join(str(c) for c in codes)}, then stages 1
* and 2 on the stage-1 bench at trim code {FRONT_CODE}
{header}
.include {netlist}
.include {root}/spice/numpipetrim.spice
.include {root}/spice/subadc.spice
.include {root}/benches/stage1.spice

* supplies from a ramp with every capacitor discharged
{supplies()}
{clock_source(long_cycle + 1, long_cycle + 2)}
vinp vinp_src 0 pwl({trim.staircase(inputs, 1, period)})
rinp vinp_src vinp 50
vinn vinn_src 0 pwl({trim.staircase(inputs, -1, period)})
rinn vinn_src vinn 50
{trim.stepped_trim_sources(rows, period)}

xdut vinp vinn clk vrefp vrefn vcm vcmi ibias trim0 trim1 trim2 trim3 outp outn qh ql
+ vdda vddd 0 stage1_fixture

* Pace the solver across the clock edges, as the trim bench does
{transient_control(stop, period, FRONT_COLUMNS, reltol, "front.txt")}"""


def read_stage12(table, vdd, inputs, first, long_cycle, period=levels.PERIOD):
    """Stage-1 and stage-2 points of the cycles FIRST to LONG_CYCLE - 1, and the two
    settling reads of the lengthened phases."""
    p2e = phase_ends(table, "v(xdut.p2e)", vdd)
    p1e = phase_ends(table, "v(xdut.p1e)", vdd)
    p2_rise = phase_ends(table, "v(xdut.p2)", vdd, "rise")
    p1_rise = phase_ends(table, "v(xdut.p1)", vdd, "rise")
    stage1, stage2 = [], []
    for cycle in range(first, long_cycle):
        end1 = one_in(p2e, (cycle + 0.8) * period, (cycle + 1.1) * period, "falls of p2e")
        end2 = one_in(p1e, (cycle + 1.3) * period, (cycle + 1.6) * period, "falls of p1e")
        start1 = one_in(p2_rise, (cycle + 0.3) * period, (cycle + 0.7) * period, "rises of p2")
        r1 = differential(table, "v(outp)", "v(outn)", end1 - READ_BEFORE)
        r2 = differential(table, "v(outp)", "v(outn)", end2 - READ_BEFORE)
        before = differential(table, "v(outp)", "v(outn)", start1 - READ_BEFORE)
        d1 = decision(table, "v(qh)", "v(ql)", end1 - READ_BEFORE, vdd)
        d2 = decision(table, "v(xdut.q2h)", "v(xdut.q2l)", end2 - READ_BEFORE, vdd)
        stage1.append({"x": inputs[cycle], "d": d1, "r": r1, "previous": before,
                       "width": end1 - start1})
        stage2.append({"x": r1, "d": d2, "r": r2, "width": end2 - one_in(
            p1_rise, (cycle + 0.95) * period, (cycle + 1.2) * period, "rises of p1")})

    # long p2 of stage 1, then long p1 of stage 2
    width1 = sum(point["width"] for point in stage1) / len(stage1)
    width2 = sum(point["width"] for point in stage2) / len(stage2)
    rise = one_in(p2_rise, (long_cycle + 0.3) * period, (long_cycle + 0.7) * period, "rises of p2")
    end = one_in(p2e, (long_cycle + 1.8) * period, (long_cycle + 2.1) * period, "falls of p2e")
    start = differential(table, "v(outp)", "v(outn)", rise - READ_BEFORE)
    nominal = differential(table, "v(outp)", "v(outn)", rise + width1 - READ_BEFORE)
    final = differential(table, "v(outp)", "v(outn)", end - READ_BEFORE)
    settle1 = {"start": start, "nominal": nominal, "final": final}
    rise = one_in(p1_rise, (long_cycle + 1.95) * period, (long_cycle + 2.2) * period, "rises of p1")
    end = one_in(p1e, (long_cycle + 3.3) * period, (long_cycle + 3.6) * period, "falls of p1e")
    nominal = differential(table, "v(outp)", "v(outn)", rise + width2 - READ_BEFORE)
    final2 = differential(table, "v(outp)", "v(outn)", end - READ_BEFORE)
    settle2 = {"start": final, "nominal": nominal, "final": final2}
    return stage1, stage2, settle1, settle2


def trim_points(found):
    """The four trim points at code 8 of the weights schedule, in the trim deck's order."""
    points = sorted(found[FRONT_CODE], key=lambda point: point.vin)
    if [round(point.vin, 9) for point in points] != [round(vin, 9) for vin in trim.POINTS]:
        raise ParameterError(f"code {FRONT_CODE} of the weights run lacks the trim points")
    return points


def front_figures(table, vdd, codes=trim.WEIGHT_CODES):
    """Weights, the trim points at code 8 and the fitted stages 1 and 2, from a front record."""
    rows, first, long_cycle = front_schedule(codes)
    weights = trim.weight_figures(table, vdd, codes)
    stage1, stage2, settle1, settle2 = read_stage12(table, vdd, [vin for _, vin in rows],
                                                    first, long_cycle)
    fit1 = stage_fit([p["x"] for p in stage1], [p["d"] for p in stage1], [p["r"] for p in stage1],
                     [p["previous"] for p in stage1])
    fit2 = stage_fit([p["x"] for p in stage2], [p["d"] for p in stage2], [p["r"] for p in stage2])
    error1 = settling_error(settle1["nominal"], settle1["final"], settle1["start"])
    error2 = settling_error(settle2["nominal"], settle2["final"], settle2["start"])
    points = trim_points(weights["found"])
    return {1: unsettled(fit1, error1, False), 2: unsettled(fit2, error2, True),
            "weights": weights, "trim_points": points, "trim_gap_error": trim.gain_error(points),
            "points": (stage1, stage2), "cycles": len(rows)}


def run_front(header, netlist, folder, vdd, codes=trim.WEIGHT_CODES):
    text, reltol = spice.run_with_retry(
        lambda tolerance: front_deck(header, netlist, codes, tolerance), folder, "front")
    iterations = spice.printed_values(text, ["Total iterations"])["Total iterations"]
    table = spice.read_table(Path(folder) / "front.txt", FRONT_COLUMNS)
    result = front_figures(table, vdd, codes)
    result["weights"].update(cycles=result["cycles"], reltol=reltol, iterations=iterations)
    return result


# Stages 3 to 6 with bench decisions

CHAIN_COLUMNS = ["time", "v(outbp)", "v(outbn)", "v(outcp)", "v(outcn)", "v(p1e)", "v(p2e)",
                 "v(p1)", "v(p2)"]


def chain_decisions(inputs, limit=RESIDUE_LIMIT, vref=levels.VREF):
    """Decisions of stages 3 to 6 for each sample, cycling through those that keep the ideal
    residue within LIMIT, so each stage sees every decision it can take."""
    table = []
    for index, x in enumerate(inputs):
        row = []
        for stage in range(4):
            turn = (index + stage) % 3
            order = [(-1, 0, 1)[(turn + shift) % 3] for shift in range(3)]
            allowed = [d for d in order if abs(2 * x - d * vref) <= limit]
            if not allowed:
                raise ParameterError(f"no decision keeps stage {stage + 3} in range at {x:.3f} V")
            choice = allowed[0]
            row.append(choice)
            x = 2 * x - choice * vref
        table.append(row)
    return table


def chain_schedule():
    inputs = startup_inputs(0.15) + list(CHAIN_INPUTS) + [CHAIN_SETTLE_INPUT, CHAIN_SETTLE_INPUT,
                                                      0.0, 0.0, 0.0]
    long_p2_cycle = STARTUP_CYCLES + len(CHAIN_INPUTS)
    return inputs, chain_decisions(inputs), long_p2_cycle


def chain_deck(header, netlist, vdd, reltol=1e-3, period=levels.PERIOD):
    root = spice.project_root()
    inputs, decisions, long_cycle = chain_schedule()
    stop = (long_cycle + 3) * period + 0.56 * period
    sources = []
    for stage in range(3, 7):
        odd = stage % 2 == 1
        # the stage amplifies sample n in cycle n + (stage - 3) // 2 (p2) or the next (p1);
        # its decision changes while its decoder is held off
        delay_cycles = (stage - 3) // 2
        offset = 0.3 * period if odd else 0.8 * period
        column = [row[stage - 3] for row in decisions]
        shifted = [0] * delay_cycles + column
        # hold each decision through the two long phases at the end
        shifted = shifted[:long_cycle + 1] + [shifted[long_cycle]] * (len(shifted) - long_cycle - 1)
        high = [1 if d == 1 else 0 for d in shifted]
        low = [0 if d == -1 else 1 for d in shifted]
        for name, values in (("h", high), ("l", low)):
            sources.append(f"vq{stage}{name} q{stage}{name} 0 pwl({logic_pwl(values, offset, vdd)})")
            sources.append(f"vq{stage}{name}b q{stage}{name}b 0 "
                           f"pwl({logic_pwl([1 - v for v in values], offset, vdd)})")
    decoders = "\n".join(
        f"xdec{stage} q{stage}h q{stage}hb q{stage}l q{stage}lb {'p2 p2b' if stage % 2 else 'p1 p1b'} "
        f"up{stage} mid{stage} down{stage} vddd 0 decoder" for stage in range(3, 7))
    return f"""* model parameters: stages 3 to 6 with decisions from the bench
{header}
.include {netlist}
.include {root}/spice/numpipetrim.spice
.include {root}/spice/flash.spice

* supplies from a ramp with every capacitor discharged
{supplies()}
{clock_source(long_cycle + 1, long_cycle + 2)}
vinp vinp_src 0 pwl({staircase(inputs, 1)})
rinp vinp_src inp 50
vinn vinn_src 0 pwl({staircase(inputs, -1)})
rinn vinn_src inn 50
{chr(10).join(sources)}

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd 0 clkgen
xbias ibias nbias_a nbias_b nbias_c vdda 0 bias
xladder vrefp vrefn r500 r550 r600 r650 r700 0 refladder
xpairb inp inn outbp outbn up3 mid3 down3 up4 mid4 down4
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vrefp vrefn vcm vcmi nbias_b vdda vddd 0 pair
+ oddscale=0.6 evenscale=0.6 otascale=0.5
xpairc outbp outbn outcp outcn up5 mid5 down5 up6 mid6 down6
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vrefp vrefn vcm vcmi nbias_c vdda vddd 0 pair
+ oddscale=0.4 evenscale=0.4 otascale=0.25
{decoders}
* the flash loads OTA C as in the converter
xflash outcp outcn r500 r600 r700 p1eb f2 f1 f0 vddd 0 flash

{transient_control(stop, period, CHAIN_COLUMNS, reltol, "chain.txt")}"""


def read_chain(table, vdd, period=levels.PERIOD):
    inputs, decisions, long_cycle = chain_schedule()
    p2e = phase_ends(table, "v(p2e)", vdd)
    p1e = phase_ends(table, "v(p1e)", vdd)
    p2_rise = phase_ends(table, "v(p2)", vdd, "rise")
    p1_rise = phase_ends(table, "v(p1)", vdd, "rise")
    outputs = {3: ("v(outbp)", "v(outbn)"), 4: ("v(outbp)", "v(outbn)"),
               5: ("v(outcp)", "v(outcn)"), 6: ("v(outcp)", "v(outcn)")}

    def phase(odd, cycle, long=False):
        """Rise and end of the p2 (ODD) or p1 of CYCLE, normal or lengthened."""
        length = 1.0 if long else 0.0
        if odd:
            rise = one_in(p2_rise, (cycle + 0.3) * period, (cycle + 0.7) * period, "rises of p2")
            end = one_in(p2e, (cycle + 0.8 + length) * period, (cycle + 1.1 + length) * period,
                          "falls of p2e")
        else:
            rise = one_in(p1_rise, (cycle - 0.05) * period, (cycle + 0.2) * period, "rises of p1")
            end = one_in(p1e, (cycle + 0.3 + length) * period, (cycle + 0.6 + length) * period,
                         "falls of p1e")
        return rise, end

    def amplifying(stage, sample):
        """Rise and end of the phase in which STAGE amplifies SAMPLE: stage 3 in the p2 of the
        sample's own cycle, each later stage half a cycle after the one before."""
        if stage % 2:
            return phase(True, sample + (stage - 3) // 2)
        return phase(False, sample + (stage - 2) // 2)

    points = {stage: [] for stage in range(3, 7)}
    for sample in range(STARTUP_CYCLES, long_cycle - 2):
        x = inputs[sample]
        for stage in range(3, 7):
            rise, end = amplifying(stage, sample)
            positive, negative = outputs[stage]
            residue = differential(table, positive, negative, end - READ_BEFORE)
            before = differential(table, positive, negative, rise - READ_BEFORE)
            points[stage].append({"x": x, "d": decisions[sample][stage - 3], "r": residue,
                                  "previous": before, "width": end - rise})
            x = residue

    # settling: odd stages in the long p2 of the settling cycle, even ones in the long p1 after it
    settles = {}
    for stage in range(3, 7):
        odd = stage % 2 == 1
        rise, end = phase(odd, long_cycle if odd else long_cycle + 2, long=True)
        width = sum(point["width"] for point in points[stage]) / len(points[stage])
        positive, negative = outputs[stage]
        settles[stage] = {
            "start": differential(table, positive, negative, rise - READ_BEFORE),
            "nominal": differential(table, positive, negative, rise + width - READ_BEFORE),
            "final": differential(table, positive, negative, end - READ_BEFORE)}
    return points, settles


def run_chain(header, netlist, folder, vdd):
    spice.run_with_retry(lambda tolerance: chain_deck(header, netlist, vdd, tolerance),
                         folder, "chain")
    table = spice.read_table(Path(folder) / "chain.txt", CHAIN_COLUMNS)
    points, settles = read_chain(table, vdd)
    result = {"points": points}
    for stage in range(3, 7):
        odd = stage % 2 == 1
        data = points[stage]
        fitted = stage_fit([p["x"] for p in data], [p["d"] for p in data], [p["r"] for p in data],
                           [p["previous"] for p in data] if odd else None)
        settle = settles[stage]
        error = settling_error(settle["nominal"], settle["final"], settle["start"])
        result[stage] = unsettled(fitted, error, not odd)
    return result


# Comparator thresholds

def thresholds_deck(header, netlist):
    root = spice.project_root()
    body = (root / "benches" / "model_thresholds.sp").read_text()
    body = body.replace("$ROOT", str(root))
    lines = body.splitlines()
    return f"{lines[0]}\n{header}\n.include {netlist}\n" + "\n".join(lines[1:]) + "\n"


THRESHOLD_NAMES = ("offset_subadc_high_mv", "offset_subadc_low_mv", "offset_flash_f2_mv",
                   "offset_flash_f1_mv", "offset_flash_f0_mv")


def run_thresholds(header, netlist, folder):
    text = spice.run(thresholds_deck(header, netlist), folder, "thresholds")
    return {name: value * 1e-3 for name, value in spice.printed_values(text, THRESHOLD_NAMES).items()}


# Noise

def noise_deck(header, netlist, vdd):
    """.noise of every sampling network and the open-loop input noise of each OTA."""
    switch = bootstrap_switch(Path(netlist).read_text())
    stages = []
    for stage, scale in STAGE_SCALES.items():
        cell = "stage" if stage % 2 else "stage_even"
        ports = (f"in{stage}p in{stage}n sum{stage}p sum{stage}n cf{stage}p cf{stage}n"
                 if stage % 2 else f"in{stage}p in{stage}n sum{stage}p sum{stage}n")
        stages.append(f"""vin{stage}p in{stage}p vcm dc 0 ac {1 if stage == 2 else 0}
vin{stage}n in{stage}n vcm dc 0
xs{stage} {ports} vdd 0 vdd 0 0 0 0 vrefp vrefn vcm vcmi vdd 0 {cell} scale={scale}""")
    otas = []
    for name, scale in OTA_SCALES.items():
        otas.append(f"""vsum{name}p sum{name}p vcmi dc 0 ac 1
xota{name} sum{name}p vcmi cf{name}p cf{name}n s2{name}p s2{name}n out{name}p out{name}n
+ out{name}p out{name}n 0 vdd vdd 0 vcm nbias_{name} vdd 0 ota scale={scale}
lcm{name}p out{name}p vcm 1g
lcm{name}n out{name}n vcm 1g
rcf{name}p cf{name}p vcm 1g
rcf{name}n cf{name}n vcm 1g
rs2{name}p s2{name}p vcmi 1g
rs2{name}n s2{name}n vcmi 1g
cl{name}p out{name}p 0 {200e-15 * scale:.3e}
cl{name}n out{name}n 0 {200e-15 * scale:.3e}""")
    width, fingers, length = switch
    return f"""* model parameters: noise of the sampling networks and OTAs
{header}
.include {netlist}
vdd vdd 0 {{vdd}}
vrefp vrefp 0 {levels.VREFP}
vrefn vrefn 0 {levels.VREFN}
vcm vcm 0 {levels.VCM}
vcmi vcmi 0 {levels.VCMI}
ibias vdd ibias {levels.IBIAS}
xbias ibias nbias_a nbias_b nbias_c vdd 0 bias

* stage 1: the bootstrapped switch on (gate at input plus supply) onto 8 + 8 units
vin1 in1 vcm dc 0 ac 0
vgate1 gate1 in1 dc {{vdd}}
xsw1s cs1 gate1 in1 0 sg13_lv_nmos w={width} l={length} ng={fingers}
xsw1f cf1 gate1 in1 0 sg13_lv_nmos w={width} l={length} ng={fingers}
{chr(10).join(f"xcs1_{unit} top1 cs1 cap_cmim w=9u l=9u" for unit in range(8))}
{chr(10).join(f"xcf1_{unit} top1 cf1 cap_cmim w=9u l=9u" for unit in range(8))}
vtop1 top1 vcmi dc 0

* stages 2 to 6 sampling: inputs from vcm, every switch of the sampling phase on
{chr(10).join(stages)}

* OTAs open loop with p2 high; the inductors hold the output common mode at DC only
{chr(10).join(otas)}

.option sparse
.control
{noise_control()}
.endc
.end
"""


def noise_control():
    lines = []
    probes = [("sample1", "v(cs1,top1)", "vin1")]
    probes += [(f"sample{stage}", f"v(xs{stage}.csbp,sum{stage}p)", f"vin{stage}p")
               for stage in STAGE_SCALES]
    for name, probe, source in probes:
        lines += [f"noise {probe} {source} dec 10 {NOISE_START:g} {NOISE_STOP:g}",
                  f"let total_{name} = onoise_total",
                  f"echo \"{name}_v = $&total_{name}\"",
                  "destroy all"]
    for name in OTA_SCALES:
        # input noise density at 1 MHz, above the flicker corner: the eleventh point
        lines += [f"noise v(out{name}p,out{name}n) vsum{name}p dec 10 1e5 1e7",
                  "setplot previous",
                  f"let density_{name} = inoise_spectrum[10]",
                  f"let at_{name} = frequency[10]",
                  f"echo \"ota_{name}_density_frequency = $&at_{name}\"",
                  f"echo \"ota_{name}_input_density = $&density_{name}\"",
                  "destroy all",
                  "ac dec 20 1e3 1e10",
                  f"let gain_{name} = abs(v(out{name}p,out{name}n) / v(sum{name}p))",
                  f"meas ac unity_{name} when gain_{name}=1 fall=1",
                  "destroy all"]
    return "\n".join(lines + ["rusage totiter"])


def bootstrap_switch(netlist_text):
    """Width, fingers and length of the bootstrapped sampling switch, from the netlist."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "bootstrap"
        elif inside and words[0].lower().startswith("xm_sw_s"):
            fields = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                return fields["w"], fields.get("ng", "1"), fields["l"]
            except KeyError:
                break
    raise ParameterError("no sampling switch XM_sw_s in the bootstrap cell of the netlist")


def run_noise(header, netlist, folder, vdd):
    """Sampled noise at each stage input, in volts rms, differential."""
    text = spice.run(noise_deck(header, netlist, vdd), folder, "noise")
    names = [f"sample{stage}_v" for stage in range(1, 7)]
    names += [f"ota_{name}_input_density" for name in OTA_SCALES]
    names += [f"unity_{name}" for name in OTA_SCALES]
    values = spice.printed_values(text, names)
    # Cs and Cf of a side sample through switches of their own, so the input sees the mean
    # of the two noises (1/sqrt(2) of one), and the two sides add sqrt(2) back.
    sampled = {stage: values[f"sample{stage}_v"] for stage in range(1, 7)}
    # A stage's OTA noise reaches the next stage's sample through the closed loop: input
    # density times the noise bandwidth (pi/2 of beta times unity gain), over beta squared.
    beta = 0.5
    ota = {}
    for name in OTA_SCALES:
        density = values[f"ota_{name}_input_density"]
        ota[name] = density * math.sqrt(math.pi / 2 * beta * values[f"unity_{name}"]) / beta
    feeding = {2: "a", 3: "a", 4: "b", 5: "b", 6: "c"}
    noise = {1: sampled[1]}
    for stage in range(2, 7):
        noise[stage] = math.sqrt(sampled[stage] ** 2 + ota[feeding[stage]] ** 2)
    return {"noise": noise, "sampled": sampled, "ota": ota, "values": values}


# Capacitor matching

MIM_MATCHING_PATH = "libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


def mim_matching(pdk_root):
    """MIM matching coefficient (sigma of dC/C times the square root of area in um2)."""
    path = Path(pdk_root) / "ihp-sg13g2" / MIM_MATCHING_PATH
    if not path.is_file():
        raise ParameterError(f"no MIM mismatch library at {path}")
    text = path.read_text()
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*"
                      r"\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'", text)
    scale = re.search(r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", text)
    if not match or not scale:
        raise ParameterError(f"{path}: the cap_cmim matching law is not the one expected")
    return float(match.group(1)), str(path)


def ratio_sigma(coefficient, side_um, units):
    """Sigma of the differential Cs/Cf ratio error: two sides, each of two capacitors of
    UNITS squares of SIDE_UM."""
    one_capacitor = coefficient / side_um / math.sqrt(units)
    return one_capacitor * math.sqrt(2) / math.sqrt(2)


def stage_capacitors(netlist_text):
    """Side in um and count of the unit squares of Cs (= Cf) of each stage."""
    sides = {}
    for cell in ("stage", "stage_even"):
        body = re.search(rf"^\.subckt {cell}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
        if not body:
            raise ParameterError(f"no subcircuit {cell} in the netlist")
        size = re.search(r"^XC_csp\s.*?\bw='([0-9.]+)u\*sqrt\(scale\)'", body.group(1), re.M | re.I)
        if not size:
            raise ParameterError(f"{cell}: no Cs of the form w='Nu*sqrt(scale)'")
        sides[cell] = float(size.group(1))
    result = {}
    for stage, scale in STAGE_SCALES.items():
        cell = "stage" if stage % 2 else "stage_even"
        result[stage] = (sides[cell] * math.sqrt(scale), 1)
    core = re.search(r"^\.subckt core_a\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not core:
        raise ParameterError("no subcircuit core_a in the netlist")
    count = len(re.findall(r"cap_cmim\s+(?:l=9u\s+w=9u|w=9u\s+l=9u)", core.group(1), re.I))
    if count < 32:
        raise ParameterError(f"core_a has {count} 9 um MIM units, expected at least 32")
    result[1] = (9.0, 8)
    return result


# Every run at one corner

SUBADC_BUDGET = 0.050
FLASH_BUDGET = 0.010
CAPACITOR_SIGMAS = 3.0


def parameter_runs(header_path, netlist, folder, vdd, search=None, pdk_root=None):
    """Model parameters of the corner whose header is HEADER_PATH, each with the run that gave it.

    The trim code is chosen at 1.2 V and 27 C of the corner's process, as the ramp does,
    unless SEARCH (a result of trim.search) is given. Returns the nominal parameters (no
    random part), their sources, and what the random parts need.
    """
    folder = Path(folder)
    header = spice.header_text(header_path)
    netlist_text = Path(netlist).read_text()
    print(f"model runs: trim weights at codes {' '.join(str(c) for c in trim.WEIGHT_CODES)}, "
          f"then stages 1 and 2 at code {FRONT_CODE}", flush=True)
    front = run_front(header, netlist, folder / "front", vdd)
    weights = front["weights"]
    # The code is chosen at 1.2 V and 27 C of the corner's process. Where the corner is that
    # condition (tt), the four points at code 8 of the front run are the trim measurement:
    # like the trim deck, they are held two cycles each after the start-up. Elsewhere the
    # trim deck runs at code 8; its confirming run moves no code, so the bench takes the code
    # alone and expects the trimmed error from one trim step a code. The ramp bench passes
    # its full search.
    if search is None:
        if spice.header_text(header_path, temp=27, vdd=levels.VDD) == header:
            print(f"trim search at {levels.VDD:g} V, 27 C: the points at code {FRONT_CODE} of the "
                  f"front run", flush=True)
            search = trim.picked(front["trim_points"])
        else:
            search = trim.pick(header_path, netlist, folder / "trim")[2]
    code = search["code"]
    print("model runs: stages 3 to 6", flush=True)
    back = run_chain(header, netlist, folder / "chain", vdd)
    print("model runs: comparator thresholds", flush=True)
    thresholds = run_thresholds(header, netlist, folder / "thresholds")
    print("model runs: noise", flush=True)
    noise = run_noise(header, netlist, folder / "noise", vdd)

    parameters = model.ideal_parameters()
    sources = {name: "ideal" for name in parameters}
    stages = {1: front[1], 2: front[2], **{stage: back[stage] for stage in range(3, 7)}}
    for stage, values in stages.items():
        run = f"front at code {FRONT_CODE}" if stage <= 2 else "chain"
        for name in ("gain", "step", "offset", "memory", "settling"):
            parameters[f"{name}_{stage}"] = values[name]
            sources[f"{name}_{stage}"] = f"{run} (fit rms {values['rms'] * 1e6:.1f} uV)"
        parameters[f"noise_{stage}"] = noise["noise"][stage]
        sources[f"noise_{stage}"] = "noise (.noise estimate: sampling network and OTA)"
        parameters[f"high_offset_{stage}"] = thresholds["offset_subadc_high_mv"]
        sources[f"high_offset_{stage}"] = "thresholds (no mismatch)"
        parameters[f"low_offset_{stage}"] = thresholds["offset_subadc_low_mv"]
        sources[f"low_offset_{stage}"] = "thresholds (no mismatch)"
    for position, name in ((2, "offset_flash_f2_mv"), (1, "offset_flash_f1_mv"),
                           (0, "offset_flash_f0_mv")):
        parameters[f"flash_offset_{position}"] = thresholds[name]
        sources[f"flash_offset_{position}"] = "thresholds (no mismatch)"
    for stage in (2, 4, 6):
        sources[f"memory_{stage}"] = "left in the gain (the OTA last held this stage's input)"
    run = (f"front (codes {' '.join(str(c) for c in weights['codes'])}, "
           f"{weights['cycles']} cycles, reltol {weights['reltol']:g})")
    for bit, weight in enumerate(weights["weights"]):
        parameters[f"trim_weight_{bit}"] = weight
        sources[f"trim_weight_{bit}"] = run
    parameters["trim_code"] = float(code)
    sources["trim_code"] = "code of the trim search"
    parameters["trim_reference"] = float(FRONT_CODE)
    sources["trim_reference"] = "code at which the front run took stages 1 and 2"

    coefficient, library = mim_matching(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    capacitors = stage_capacitors(netlist_text)
    sigmas = {stage: ratio_sigma(coefficient, side, units)
              for stage, (side, units) in capacitors.items()}
    return {"parameters": parameters, "sources": sources, "search": search, "weights": weights,
            "trim_gap_error_corner": front["trim_gap_error"], "ratio_sigma": sigmas,
            "mim_coefficient": coefficient, "mim_library": library, "noise": noise}


def element_names():
    """Random parts taken at their worst sign: capacitor ratios and every comparator."""
    names = [f"mismatch_{stage}" for stage in range(1, 7)]
    names += [f"high_offset_{stage}" for stage in range(1, 7)]
    names += [f"low_offset_{stage}" for stage in range(1, 7)]
    names += [f"flash_offset_{position}" for position in range(3)]
    return names


def with_random_parts(runs, signs):
    """Nominal parameters plus each random part at 3 sigma (or its budget) with its sign."""
    parameters = dict(runs["parameters"])
    for name in element_names():
        sign = signs[name]
        if sign not in (-1, 1):
            raise ParameterError(f"sign of {name} is {sign}")
        if name.startswith("mismatch_"):
            stage = int(name[-1])
            parameters[name] = sign * CAPACITOR_SIGMAS * runs["ratio_sigma"][stage]
        elif name.startswith("flash_"):
            parameters[name] += sign * FLASH_BUDGET
        else:
            parameters[name] += sign * SUBADC_BUDGET
    # Trim this part as production does: its error at code 8 (1.2 V, 27 C) is the search's
    # plus its ratio error, and the code is picked by the nominal step, as trim.search does.
    parameters["trim_code"] = float(trim.choose_code(part_untrimmed(runs, parameters)))
    return parameters


def part_untrimmed(runs, parameters):
    """Stage-1 gain error of the mismatched part at code 8, at 1.2 V and 27 C."""
    return runs["search"]["untrimmed"] + parameters["mismatch_1"]


def part_trimmed(runs, parameters):
    """Stage-1 gain error of the mismatched part at its trim code, from the measured weights."""
    weights = [parameters[f"trim_weight_{bit}"] for bit in range(4)]
    return part_untrimmed(runs, parameters) + trim.trim_change(
        weights, int(parameters["trim_code"]), levels.TRIM_NOMINAL)
