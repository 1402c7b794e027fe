"""Deskew bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from haglane import blocks, spice
from haglane.blocks import bench_clock, check_period, check_stable, clock_load, code_bits, crossings, progress
from haglane.stimulus import CLOCK_PERIOD, EDGE, SOURCE_OHMS, UI

CELLS = ["dlatch", "divider2", "sampler", "clock_buffer", "deskew_line"]
CODES = 64
GROUP = 8

# The logic resets the deskew register to code 32, and the ranges are read about it.
MID_CODE = 32

# run timing
CLOCK_START = 50e-12
WARM = 2 * CLOCK_PERIOD
LINE_STEP = blocks.LINE_STEP

# A step disturbs every edge that crosses a changed node while the controls move, and the
# disturbance rides on to the following edges through the pulse widths it leaves at each node.
# At ss the edge that entered 40 ps after a step read 1.4 ps off its held delay, the next one
# 0.5 ps, the third 0.1 ps and the fourth 0.02 ps. So a code is read on the third and fourth
# edges that enter once SETTLE has passed since its last control bit moved. Reading the second
# and third edges instead moved a delay by up to 0.16, 0.36 and 0.21 ps at tt, ss and ff, over
# the 0.2 ps accepted as settled, with the worst at ss on codes 55 to 63.
SETTLE = 30e-12
SKIPPED = 2

# An edge that has passed every node a step changes keeps the delay of the code it entered on,
# so the next step only waits until the read edges are REACH_MARGIN past its last changed node.
REACH_MARGIN = 10e-12
ALIGN_MARGIN = 5e-12

# held delay checks at the first and the last code, against the same code one period later
# (the dividers' load alternates between periods, by about 0.1 ps)
HELD_TOLERANCE = 0.25e-12

# The control bits come from flops in the logic. The worst routed difference assumed between a
# pin's c and g bits is 100 um more wire on one bit, unbuffered, from the kit's smallest flop at
# ss: its 6.4 ps/fF output slope on 17 fF of signal wire (0.173 fF/um) is 111 ps, and the wire's
# own 0.38 RC (32.3 ohm/um) adds 21 ps. That is longer than a clock period, so the line runs a
# whole period at the intermediate code.
SKEW = 130e-12

# A drop in delay shortens a half period most where the line holds one edge at a time, at the
# lowest group boundary, so that boundary is crossed both ways in both orders. The others are
# crossed upwards, the c bits first at 24, 40 and 56 and last at 16, 32 and 48.
LOWEST_BOUNDARY = GROUP
EXCURSIONS = (("down", "c_first"), ("up", "g_first"), ("down", "g_first"))

# Planning estimates of the spine delay from the bench clock and the longer line path, per
# process: (spine, code 0, per code), from held runs of this deck. Both are planned WIRE_SHARE
# slower for each unit of wire_scale above 1, and a corner of no known process on wide bounds.
# The run checks every timing that depends on them, so a short estimate fails the bench and
# never passes a stale delay.
ESTIMATES = {"tt": (29.5e-12, 62e-12, 2.30e-12), "ss": (38.4e-12, 80e-12, 2.80e-12), "ff": (24.3e-12, 54e-12, 2.05e-12)}
ESTIMATE_SCALE = 1.1
WIRE_SHARE = 0.15
UNKNOWN_SPINE = (20e-12, 50e-12)
UNKNOWN_SCALE = 1.5

# runt and divider checks
RUNT_WIDTH = UI / 2
RUNT_SWING = 0.1
CLOCK_TO_Q_LONGEST = UI

# nodes whose cells each control bit switches
BIT_NODES = {"c0": range(1, 3), "c1": range(3, 7), "c2": range(7, 15),
             **{f"g{group}": range(1, 17) for group in range(7)}}
POINTS = ["spine"] + blocks.DELAY_NODES


# plan

def bits(code):
    """Control levels of a code by bit name: c0..c2 binary, g0..g6 thermometer."""
    return {name[1:]: value for name, value in code_bits(code).items()}


def changed_nodes(old, new):
    """Delay nodes whose cells a step from old to new switches."""
    before, after = bits(old), bits(new)
    return sorted({node for name in before if before[name] != after[name] for node in BIT_NODES[name]})


def estimate(process, wire_scale=1.0):
    """Earliest and latest spine delay and the line delay against code that the plan assumes."""
    slower = 1 + WIRE_SHARE * max(0.0, wire_scale - 1)
    if process in ESTIMATES:
        spine, first, per_code = ESTIMATES[process]
        earliest, latest, scale = spine, spine * slower, ESTIMATE_SCALE * slower
    else:
        spine, first, per_code = ESTIMATES["ss"]
        (earliest, latest), scale = UNKNOWN_SPINE, UNKNOWN_SCALE * ESTIMATE_SCALE * slower
    return earliest, latest, lambda code: scale * (first + per_code * code) + 5e-12


def sequence():
    """Codes of the run in order as (code, order, read): up from 0 to 63, with the lowest boundary's excursion."""
    steps = [(0, None, True)]
    for code in range(1, CODES):
        if code % GROUP:
            steps.append((code, None, True))
            continue
        if code == LOWEST_BOUNDARY:
            steps.append((code, "c_first", False))
            for direction, order in EXCURSIONS:
                steps.append((code - 1 if direction == "down" else code, order, False))
        order = "c_first" if (code // GROUP) % 2 else "g_first"
        steps.append((code, order, True))
    return steps


def plan(process, skew=SKEW, wire_scale=1.0):
    """Step times of the run and the spine edges each read code expects.

    Every hold has the code, the order of its step, the time its first control bits move
    (step), the time the last ones move (late), whether it is read, and the planned entries
    of the edge that clears its settling (lead) and the two read edges.
    """
    spine, latest, delay = estimate(process, wire_scale)
    grid = lambda after: CLOCK_START + spine + UI * np.ceil((after - CLOCK_START - spine) / UI - 1e-9)
    holds = []
    late = CLOCK_START + WARM - SETTLE
    steps = sequence()
    for index, (code, order, read) in enumerate(steps):
        step = late if index == 0 else moment
        late = step + (skew if order else 0.0)
        lead = grid(late + SETTLE + ALIGN_MARGIN)
        hold = {"code": code, "order": order, "read": read, "step": step, "late": late, "lead": lead}
        if index + 1 < len(steps):
            nodes = changed_nodes(code, steps[index + 1][0])
            reach = delay(code) * min(1.0, (max(nodes) + 2) / len(POINTS))
        else:
            reach = delay(code)
        if read:
            last = lead + (SKIPPED + 1) * UI
            if index == 0 or index + 1 == len(steps):
                last += CLOCK_PERIOD
            hold["reads"] = (lead + SKIPPED * UI, lead + (SKIPPED + 1) * UI)
            moment = last + (latest - spine) + reach + REACH_MARGIN + ALIGN_MARGIN + EDGE / 2
        else:
            moment = late + SETTLE + delay(code)
        holds.append(hold)
    stop = moment + 2 * ALIGN_MARGIN
    return holds, stop


def control_sources(holds, vdd, ohms=SOURCE_OHMS):
    """Flop-driven control bits: each moves over one bench edge at its step, or at late for the lagging ones."""
    text = ""
    first = bits(holds[0]["code"])
    for name in first:
        points = [(0.0, vdd * first[name])]
        lagging = name.startswith("g")
        for old, new in zip(holds[:-1], holds[1:]):
            before, after = bits(old["code"])[name], bits(new["code"])[name]
            if before == after:
                continue
            moment = new["step"]
            if new["order"] == ("c_first" if lagging else "g_first"):
                moment = new["late"]
            points += [(moment - EDGE / 2, vdd * before), (moment + EDGE / 2, vdd * after)]
        shape = " ".join(f"{moment * 1e12:.3f}p {value:g}" for moment, value in points)
        shape = f"PWL({shape})" if len(points) > 1 else f"{points[0][1]:g}"
        text += f"Vctl_{name} {name}_src 0 {shape}\nRctl_{name} {name}_src {name} {ohms}\n"
    return text


def sources(bench, holds, stop):
    vdd = bench.vdd
    text = clock_load(Path(bench.netlist).read_text())
    text += bench_clock("clock", CLOCK_START, vdd)

    # dividers reset while the clock is held
    text += f"Vrst rst_rx_src 0 PWL(0 {vdd} 20p {vdd} 32p 0)\nRrst rst_rx_src rst_rx {SOURCE_OHMS}\n"
    text += control_sources(holds, vdd)

    # Both samplers and latches start decided, because a balanced operating point took 1500 iterations.
    text += "".join(f".ic v({node})={vdd} v({node}b)=0\n" for node in ("qe", "qo", "ae", "ao"))

    # Keep the 1.25 ps cap, because ngspice's error control lets the fast edges of the low codes
    # through on longer steps. At 2 ps code 0 read 1.40 ps long at tt and 0.95 ps at ss.
    return text + f".tran 0.5p {np.ceil(stop * 1e12):.0f}p 0 {LINE_STEP * 1e12:g}p\n"


# edges

def crossing_table(time, waves, vdd):
    """Mid-level crossings of every waveform in each direction, by (name, rising)."""
    return {(name, rising): crossings(time, volts, vdd / 2, rising) for name, volts in waves.items()
            for rising in (True, False)}


def follow(table, rising, entries):
    """Crossing times of the given spine edges at every node of their path, one row an edge.

    An edge reaches a node at the node's first crossing in its direction after it left the
    node before. The path ends on clk for a rising spine edge and on clkb for a falling one.
    """
    points = blocks.chain(rising)
    rows = np.full((len(entries), len(points)), np.nan)
    rows[:, 0] = entries
    for column, point in enumerate(points[1:], start=1):
        found = table[point]
        index = np.searchsorted(found, rows[:, column - 1], side="right")
        valid = index < found.size
        rows[valid, column] = found[index[valid]]
        gaps = rows[:, column] - rows[:, column - 1]
        if np.any(gaps > blocks.SEGMENT_LONGEST):
            raise ValueError(f"an edge takes {np.nanmax(gaps) * 1e12:.1f} ps to reach {point[0]}")
    return rows


def spine_edges(table):
    """Spine crossings of either direction in time order, with True for a rising one."""
    rising, falling = table["spine", True], table["spine", False]
    moments = np.concatenate([rising, falling])
    order = np.argsort(moments)
    return moments[order], np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])[order]


def read_code(table, edges, after, limit, reach, what):
    """Even and odd delays of a held code from the two spine edges after the first SKIPPED that enter after `after`.

    Both read edges must cross the chain point `reach` before `limit`, where the next step
    begins to move the line, and must reach the end of the line.
    """
    moments, rising = edges
    start = int(np.searchsorted(moments, after))
    if start + SKIPPED + 1 >= moments.size:
        raise ValueError(f"{what}: the run ends before {SKIPPED + 2} spine edges follow {after * 1e12:.1f} ps")

    # Compare each edge with the one of its own direction before it, because the spine's duty
    # cycle error would count against a half period (2.9 ps at ss with doubled wire loads).
    # A lost or added pulse still moves a same-direction pair off the period.
    for index in range(start, start + SKIPPED):
        first, second = moments[index], moments[index + 2]
        if abs(second - first - CLOCK_PERIOD) > blocks.PERIOD_TOLERANCE:
            direction = "rising" if rising[index] else "falling"
            raise ValueError(f"{what}: {direction} spine edges at {first * 1e12:.1f} and {second * 1e12:.1f} ps "
                             "are not a period apart")
    delays = {}
    for index in (start + SKIPPED, start + SKIPPED + 1):
        side = "even" if rising[index] else "odd"
        row = follow(table, rising[index], [moments[index]])[0]
        if not np.isfinite(row[-1]):
            raise ValueError(f"{what}: the {side} edge entering at {moments[index] * 1e12:.1f} ps never leaves the line")
        if row[reach] > limit:
            name = blocks.chain(rising[index])[reach][0]
            raise ValueError(f"{what}: the {side} edge reaches {name} at {row[reach] * 1e12:.1f} ps, after the next "
                             f"step begins at {limit * 1e12:.1f} ps")
        delays[side] = row[-1] - row[0]
    return delays


def spine_duty_error(edges, start):
    """Mean high time of the spine less a UI, over every whole high phase that begins after start."""
    moments, rising = edges
    rises = moments[rising & (moments > start)]
    falls = moments[~rising & (moments > start)]
    if rises.size:
        falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < 2:
        raise ValueError(f"spine: {count} whole high phases after {start * 1e12:.0f} ps, too few for its duty cycle")
    return float(np.mean(falls[:count] - rises[:count]) - UI)


def reach_point(old, new):
    """Chain point that a read edge must pass before a step from old to new: the node after the last changed one."""
    return min(len(POINTS), max(changed_nodes(old, new)) + 2)


def held_delays(table, holds, end):
    """Every read code's even and odd delays, and the repeat reads of the first and last code one period later."""
    edges = spine_edges(table)
    check_period(edges[0][edges[1] & (edges[0] > CLOCK_START)], "spine, rising")
    delays = {"even": np.full(CODES, np.nan), "odd": np.full(CODES, np.nan)}
    repeats = {}
    reads = [index for index, hold in enumerate(holds) if hold["read"]]
    for index in reads:
        hold = holds[index]
        code = hold["code"]
        if index + 1 < len(holds):
            following = holds[index + 1]
            limit = following["step"] - EDGE / 2
            reach = reach_point(code, following["code"])
        else:
            limit, reach = end, len(POINTS)
        what = f"code {code}"
        if np.isfinite(delays["even"][code]):
            raise ValueError(f"{what} is read twice")
        found = read_code(table, edges, hold["late"] + SETTLE, limit, reach, what)

        # repeat the first and last codes a period on
        if index in (reads[0], reads[-1]):
            again = read_code(table, edges, hold["late"] + SETTLE + CLOCK_PERIOD, limit, reach,
                              f"{what}, one period on")
            for side in ("even", "odd"):
                check_stable(found[side], again[side], f"{what} held, {side} path", HELD_TOLERANCE)
            repeats[code] = {side: again[side] - found[side] for side in ("even", "odd")}
        for side in ("even", "odd"):
            delays[side][code] = found[side]
    missing = [code for code in range(CODES) if not np.isfinite(delays["even"][code])]
    if missing:
        raise ValueError(f"codes {missing} were never read")
    return delays, repeats


# figures

def line_figures(delays, mid=MID_CODE):
    """Step, range and reversal figures of each path in ps, and the worst of the two paths."""
    figures = {}
    for side in ("even", "odd"):
        values = np.asarray(delays[side], dtype=float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise ValueError(f"the {side} path needs a finite delay at each of the {CODES} codes")
        steps = np.diff(values) * 1e12
        figures[side] = {"step_max_ps": float(steps.max()), "step_min_ps": float(steps.min()),
                         "range_early_ps": float((values[mid] - values[0]) * 1e12),
                         "range_late_ps": float((values[-1] - values[mid]) * 1e12),
                         "reversals": int(np.sum(steps < 0)), "reversed": set(np.nonzero(steps < 0)[0] + 1)}
    even, odd = figures["even"], figures["odd"]
    worst = {"step_max_ps": max(even["step_max_ps"], odd["step_max_ps"]),
             "range_early_ps": min(even["range_early_ps"], odd["range_early_ps"]),
             "range_late_ps": min(even["range_late_ps"], odd["range_late_ps"]),
             "reversals": len(even["reversed"] | odd["reversed"])}
    return worst, figures


def divider_phase(table, rising, end, start=CLOCK_START):
    """Clock-to-output delays of the divider on one line output, one for each spine edge that clocks it.

    The divider on clk toggles once for every rising spine edge, and the one on clkb for every
    falling edge. Each toggle must follow the line output edge of its own spine edge within
    CLOCK_TO_Q_LONGEST, so a count dropped or added fails at the edge where it happened.
    """
    name = "div_even" if rising else "div_odd"
    spine = table["spine", rising]
    spine = spine[spine > start]
    toggles = np.sort(np.concatenate([table[name, True], table[name, False]]))
    if spine.size < 2:
        raise ValueError(f"{name}: {spine.size} spine edges clock it, too few to check its phase")
    outputs = follow(table, rising, spine)[:, -1]
    complete = np.isfinite(outputs) & (outputs + CLOCK_TO_Q_LONGEST < end)
    expected = int(np.sum(complete))
    if toggles.size < expected or toggles.size > outputs.size:
        raise ValueError(f"{name} toggles {toggles.size} times for {expected} clock edges")
    latency = toggles[:expected] - outputs[:expected]
    wrong = np.nonzero((latency <= 0) | (latency > CLOCK_TO_Q_LONGEST))[0]
    if wrong.size:
        first = wrong[0]
        raise ValueError(f"{name} loses its phase at {outputs[first] * 1e12:.1f} ps: its toggle follows that clock "
                         f"edge by {latency[first] * 1e12:.1f} ps")
    return latency


def shortest_phase(time, volts, vdd, start, name):
    """Shortest high or low phase of a clock after start, in s; a phase that stops short of a rail is a runt."""
    up = crossings(time, volts, vdd / 2, rising=True)
    down = crossings(time, volts, vdd / 2, rising=False)
    moments = np.sort(np.concatenate([up[up > start], down[down > start]]))
    if moments.size < 3:
        raise ValueError(f"{name}: {moments.size} crossings after {start * 1e12:.0f} ps, too few for its phases")
    widths = np.diff(moments)
    for begin, end in zip(moments[:-1], moments[1:]):
        inside = (time > begin) & (time < end)
        if not np.any(inside):
            raise ValueError(f"{name}: a runt at {begin * 1e12:.1f} ps, no sample inside its phase")
        level = volts[inside]
        high = np.mean(level) > vdd / 2
        reached = level.max() >= (1 - RUNT_SWING) * vdd if high else level.min() <= RUNT_SWING * vdd
        if not reached:
            raise ValueError(f"{name}: a runt at {begin * 1e12:.1f} ps stops short of the {'high' if high else 'low'} rail")
    if widths.min() < RUNT_WIDTH:
        first = int(np.argmin(widths))
        raise ValueError(f"{name}: a runt at {moments[first] * 1e12:.1f} ps, {widths[first] * 1e12:.1f} ps wide")
    return float(widths.min())


# bench

def clock_checks(time, waves, table, vdd):
    """Shortest clock phase and longest divider clock-to-output, and a message for each check that failed."""
    figures, failures = {}, []
    try:
        figures["phase_min_ps"] = 1e12 * min(shortest_phase(time, waves[name], vdd, CLOCK_START, name)
                                             for name in ("clk", "clkb"))
    except ValueError as error:
        failures.append(str(error))
    for side, rising in (("even", True), ("odd", False)):
        try:
            figures[f"divider_{side}_clock_to_q_max_ps"] = 1e12 * divider_phase(table, rising, time[-1]).max()
        except ValueError as error:
            failures.append(str(error))
    return figures, failures


def measure(bench, skew=SKEW):
    """Run the deck at the bench's corner: delays by path, figures, check figures, failed checks and the stop time."""
    process = spice.corners().get(bench.corner, {}).get("process", os.environ.get("SIGNOFF_PROCESS", bench.corner))
    holds, stop = plan(process, skew, bench.wire_scale)
    progress(f"{len(holds)} holds, {stop * 1e9:.2f} ns at {bench.corner}")
    bench.simulate("deskew", "deskew", sources(bench, holds, stop))
    names = POINTS + ["clk", "clkb", "div_even", "div_odd"]
    time, columns = bench.wave("deskew.txt", len(names))
    if time[-1] < stop - 1e-12:
        raise ValueError(f"deskew.txt ends at {time[-1]:g} s, before the planned stop at {stop:g} s")
    waves = dict(zip(names, columns))
    table = crossing_table(time, waves, bench.vdd)
    delays, repeats = held_delays(table, holds, time[-1])
    worst, sides = line_figures(delays)
    checks, failures = clock_checks(time, waves, table, bench.vdd)
    checks["spine_duty_cycle_error_ps"] = 1e12 * spine_duty_error(spine_edges(table), CLOCK_START + WARM)
    checks.update({f"held_drift_{side}_{code}_ps": 1e12 * value for code, drift in repeats.items()
                   for side, value in drift.items()})
    return {"delays": delays, "worst": worst, "sides": sides, "checks": checks, "failures": failures, "stop": stop}


def print_figures(result):
    for side in ("even", "odd"):
        for code in range(CODES):
            print(f"delay_{side}_{code} = {result['delays'][side][code] * 1e12:.3f}")
    for side, values in result["sides"].items():
        for name, value in values.items():
            if name == "reversed":
                continue
            unit = "_ps" if name.endswith("_ps") else ""
            print(f"{name.removesuffix('_ps')}_{side}{unit} = {value:.4g}")
    for name, value in {**result["checks"], **result["worst"]}.items():
        print(f"{name} = {value:.4g}")
    print(f"mid_code = {MID_CODE}")
    print(f"control_skew_ps = {SKEW * 1e12:.0f}")
    print(f"simulated_ns = {result['stop'] * 1e9:.3f}")


def main():
    args, bench = blocks.command_bench(argparse.ArgumentParser(description="haglane deskew bench at one corner"), CELLS)
    try:
        result = measure(bench)
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"deskew bench at {args.corner} failed: {error}")
    print_figures(result)
    blocks.print_cpu()

    # A runt or a lost divider count has no row of its own, so it fails the whole bench.
    if result["failures"]:
        sys.exit("deskew bench at {}: {}".format(args.corner, "; ".join(result["failures"])))


if __name__ == "__main__":
    main()
