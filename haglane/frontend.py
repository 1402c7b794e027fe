"""Pad-to-decision delay and pad-referred offsets of the preamplifier and samplers"""

import numpy as np

from haglane.stimulus import CLOCK_PERIOD, EDGE, SOURCE_OHMS, codes, trim_code

START = 1.0e-9
APERTURE_STEPS = 24
APERTURE_FIRST = -15e-12
APERTURE_STEP = 3e-12
RAMP_STEPS = 30
RAMP_SPAN = 30e-3
PAD_HIGH = 0.19
READ_AFTER = 0.95 * CLOCK_PERIOD
FUZZY_STEPS = 2


def even_edges():
    """Rising sampling-clock edges: aperture on even, aperture on odd, ramp, ramp with the trim probe."""
    return START + CLOCK_PERIOD * np.arange(2 * APERTURE_STEPS + 2 * RAMP_STEPS)


def schedule(vref):
    """Pad source corner points (time, pad level) for the whole run; the source is twice the pad level."""
    edges = even_edges()
    points = [(0.0, 0.0)]
    level = 0.0
    for sampler in (0, 1):
        for step in range(APERTURE_STEPS):
            k = sampler * APERTURE_STEPS + step
            moment = edges[k] + sampler * CLOCK_PERIOD / 2 - (APERTURE_FIRST + step * APERTURE_STEP)
            new = PAD_HIGH - level
            points += [(moment - EDGE, level), (moment + EDGE, new)]
            level = new

    # slow ramps about vref, the same for both samplers
    for ramp in (0, 1):
        first = edges[2 * APERTURE_STEPS + ramp * RAMP_STEPS] - CLOCK_PERIOD / 2
        last = edges[2 * APERTURE_STEPS + (ramp + 1) * RAMP_STEPS - 1] + CLOCK_PERIOD / 2
        points += [(first - 3 * EDGE, level), (first, vref - RAMP_SPAN / 2), (last, vref + RAMP_SPAN / 2)]
        level = vref + RAMP_SPAN / 2
    return points


def stimulus_text(vref, vdd, probe, rscale):
    """Sources of the front-end deck: pad, sampling clocks, reset and trims stepping to the probe code.

    The pad source sits behind 50 ohm and the pin's termination is 50 ohm times rscale, so the
    source is scaled to put the planned level on the pad.
    """
    termination = 50 * rscale
    gain = termination / (50 + termination)
    pad = " ".join(f"{moment * 1e12:.3f}p {level / gain:.6f}" for moment, level in schedule(vref))
    text = f"Vpad pad_src 0 PWL({pad})\nRpad pad_src pad 50\n"
    delay = START - CLOCK_PERIOD - EDGE / 2
    for name, first, second in (("clk", 0, "{vdd}"), ("clkb", "{vdd}", 0)):
        text += (f"V{name} {name}_src 0 pulse({first} {second} {delay * 1e12:.3f}p {EDGE * 1e12:g}p "
                 f"{EDGE * 1e12:g}p {(CLOCK_PERIOD / 2 - EDGE) * 1e12:g}p {CLOCK_PERIOD * 1e12:g}p)\n")
        text += f"R{name} {name}_src {name} {SOURCE_OHMS}\n"
    text += f"Vrst rst_rx 0 PWL(0 {vdd} {(START / 2) * 1e12:g}p {vdd} {(START / 2 + EDGE) * 1e12:g}p 0)\n"

    # trims at 0, then at the probe code for the second ramp
    switch = even_edges()[2 * APERTURE_STEPS + RAMP_STEPS] - CLOCK_PERIOD / 2
    for prefix in ("te", "to"):
        before = codes(prefix, 0, 6, vdd)
        after = trim_code(prefix, probe, vdd)
        for line_before, line_after in zip(before.splitlines(), after.splitlines()):
            name, node, _, low = line_before.split()
            high = line_after.split()[3]
            text += (f"{name} {node} 0 PWL(0 {low} {switch * 1e12:.3f}p {low} "
                     f"{(switch + EDGE) * 1e12:.3f}p {high})\n")
    stop = even_edges()[-1] + CLOCK_PERIOD
    return text + f".tran 0.5p {stop * 1e12:.0f}p 0 1p uic\n"


def _decisions(time, output, moments, vdd):
    values = np.interp(moments, time, output)
    if np.any((values > 0.3 * vdd) & (values < 0.7 * vdd)):
        raise ValueError("a sampler output is at a marginal level when read")
    return (values > vdd / 2).astype(int)


def _crossing_before(time, pad, level, moment):
    """Last time the pad crosses level before moment."""
    above = pad > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[time[index] < moment]
    if index.size == 0:
        raise ValueError(f"the pad never crosses {level:g} V before {moment:g} s")
    last = index[-1]
    share = (level - pad[last]) / (pad[last + 1] - pad[last])
    return time[last] + share * (time[last + 1] - time[last])


def aperture(time, pad, output, edges, vref, vdd):
    """Delay from the pad crossing vref to the clock edge at which the decision flips, from alternating steps.

    At each edge the pad has just changed level. A decision equal to the new level means the
    change came early enough. The delay is the threshold on how far ahead the step came that explains the most
    decisions; near it the sampler may resolve either way, so up to FUZZY_STEPS decisions may
    disagree with it, and more than that fails.
    """
    decisions = _decisions(time, output, edges + READ_AFTER, vdd)
    leads, caught = [], []
    for edge, decision in zip(edges, decisions):
        crossing = _crossing_before(time, pad, vref, edge + 40e-12)
        new = int(np.interp(edge + 0.45 * CLOCK_PERIOD, time, pad) > vref)
        leads.append(edge - crossing)
        caught.append(decision == new)
    leads, caught = np.array(leads), np.array(caught)
    if caught.all() or not caught.any():
        raise ValueError("every step was caught or every step was missed: the delay lies outside the sweep")

    # threshold between sorted leads that leaves the fewest disagreements
    order = np.argsort(leads)
    leads, caught = leads[order], caught[order]
    disagreements = [int(np.count_nonzero(caught[:split]) + np.count_nonzero(~caught[split:]))
                     for split in range(1, leads.size)]
    split = int(np.argmin(disagreements)) + 1
    if disagreements[split - 1] > FUZZY_STEPS:
        raise ValueError(f"{disagreements[split - 1]} decisions disagree with the best delay, more than {FUZZY_STEPS}")
    return 0.5 * (leads[split - 1] + leads[split])


def trip_point(time, pad, output, edges, vdd):
    """Pad level at which the decisions of a rising ramp turn from 0 to 1; the ramp must cross once."""
    decisions = _decisions(time, output, edges + READ_AFTER, vdd)
    levels = np.interp(edges, time, pad)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the pad does not rise through the ramp")
    turns = np.nonzero(np.diff(decisions))[0]
    if turns.size != 1 or decisions[0] != 0:
        raise ValueError(f"the decisions over the ramp are not one turn from 0 to 1: {decisions.tolist()}")
    return 0.5 * (levels[turns[0]] + levels[turns[0] + 1])


def judge(time, pad, vref_node, even, odd, vdd, probe):
    """Delay, offsets and trim steps of both samplers from one front-end run."""
    edges = even_edges()
    vref = float(np.median(vref_node))
    aperture_even = edges[:APERTURE_STEPS]
    aperture_odd = edges[APERTURE_STEPS:2 * APERTURE_STEPS] + CLOCK_PERIOD / 2
    result = {"vref": vref,
              "delay_even": aperture(time, pad, even, aperture_even, vref, vdd),
              "delay_odd": aperture(time, pad, odd, aperture_odd, vref, vdd)}
    result["delay"] = 0.5 * (result["delay_even"] + result["delay_odd"])
    for name, output, shift in (("even", even, 0.0), ("odd", odd, CLOCK_PERIOD / 2)):
        # the last edge of each ramp is left out, since the next ramp starts within its decision
        first = edges[2 * APERTURE_STEPS:2 * APERTURE_STEPS + RAMP_STEPS - 1] + shift
        second = edges[2 * APERTURE_STEPS + RAMP_STEPS:-1] + shift
        untrimmed = trip_point(time, pad, output, first, vdd) - vref
        probed = trip_point(time, pad, output, second, vdd) - vref
        result[f"offset_{name}"] = untrimmed
        result[f"lsb_{name}"] = (probed - untrimmed) / probe
    return result
