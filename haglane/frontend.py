"""Pad-to-decision delay and trip points of the preamplifier and samplers"""

import numpy as np

from haglane import blocks, spice, stimulus
from haglane.stimulus import CLOCK_PERIOD, UI, trim_code

# clock and start-up
FIRST_EDGE = 150e-12
WARM_PERIODS = 2
RESET_END = 100e-12
CLOCK_DELAY = 8e-12
SIDES = ("even", "odd")

# delay searches
# Each search halves its step every period, then walks in equal steps around its result. A
# sampler's threshold moves by a few tenths of a picosecond with the decisions before it, so the
# tail dithers across that band, and its centre is taken from the largest advance that missed the
# edge and the smallest that caught it. Delay states are held in nanoseconds. An advance of zero
# puts the pad's crossing about 4 ps after the sampling edge, so the search reaches 9 ps.
DELAY_TAIL = 4
DELAY_STEPS = (4e-12, 2e-12, 1e-12, 0.5e-12) + DELAY_TAIL * (0.375e-12,)
TAIL_SPREAD = 4
PAD_EDGE = 30e-12

# trip searches
# A sampler's reset kicks the preamplifier outputs just as the other sampler samples, and the
# kick follows the decision it resets. The trip of one sampler therefore sits higher after a 1
# of the other than after a 0, by up to 2 mV at ss and code 8. Two samplers searching side by
# side lock into opposite decisions and walk across that band for dozens of periods. So both
# first search together in steps above the band, and then each searches alone while the pad
# forces the other's decisions to alternate. The searching sampler keeps one state for the trip
# after each, and its trip is the mean of the two. The trip also follows older decisions by up
# to about 1 mV, so the forced decisions alternate as random data would. A search for the trim
# step keeps the other at 0 and finds the trip after zeros only, at half the periods. The fine
# steps overlap, so one wrong decision near the trip is made good. An untrimmed search reaches
# 12.5 mV. A trimmed one starts at TRIM_GUESS per code and reaches 20.5 mV from there, which
# at code 8 covers trim steps from 0.4 to 5.6 mV.
COARSE_STEPS = (4e-3, 2e-3, 1e-3)
TRIMMED_COARSE_STEPS = (8e-3, 4e-3, 2e-3, 1e-3)
TRIM_GUESS = 3e-3
FINE_STEPS = (2.5e-3, 1.5e-3, 0.75e-3, 0.5e-3, 0.25e-3)
FORCE = 6e-3
TRIM_PROBE = 8

# A state's levels that decided 0 and 1 may overlap by OVERLAP_LIMIT, the spread left by older
# decisions. In an untrimmed run no coarse step may have turned on the wrong side of the trip
# found after the same decision of the other by more than DRIFT_LIMIT, and no forced decision
# at the end may fail DRIFT_LIMIT past it, which catches a trip that moves after the clock
# starts. With a trim on, the trip also follows the decisions of the last nanosecond by up to
# 2 mV at ff, so those checks would fail a settled sampler, and the trim reference's own check
# below stands in for them.
OVERLAP_LIMIT = 1e-3
DRIFT_LIMIT = 2e-3

# A decision counts only if the sampler's own latch resolved it while its clock was high, so a
# step whose input was too small to regenerate before the reset is left out of the result. The
# output latch keeps the previous decision after such a step, and the search walks on from it.
RESOLVED_SHARE = 0.5
RESET_GRACE = 5e-12

# state updates
UPDATE_AFTER = 75e-12
UPDATE_WIDTH = 15e-12
STEP_CHANGE = 50e-12
STATE_FARADS = 1e-12

READ_AFTER = 0.8 * CLOCK_PERIOD
VECTORS = ("pad", "vref", "clk", "clkb", "qe", "qo", "vbp", "outp", "outn", "even_p", "even_n", "odd_p", "odd_n",
           "even_trim", "odd_trim")
SETTLED_VOLTS = 1e-3

# The samplers' memory of older decisions hides a trip that drifts by less than DRIFT_LIMIT, so
# in a run with a trim on, each sampler's trim reference, which once crept for nanoseconds after
# the clock started, must itself hold while its sampler searches alone: its mean over the last
# half of those periods within TRIM_SETTLED of that over the first. The clock pumps it 2 to 3 mV
# above its operating point within five periods, during the coarse search, and its mean then
# follows the sampler's own decisions by over a millivolt, so it is compared only across
# periods that decide alike. A millivolt there moves the trip at code 8 by about half a
# millivolt.
TRIM_SETTLED = 1e-3

# Runs that only search trips take a 3 ps cap. Against 1.5 ps at tt it moved the untrimmed
# trips by 0.19 mV and those at code 8 by 0.25 mV, within the search's resolution. At 4 ps the
# trips at code 8 moved by 1.3 mV and the time step collapsed at ff. A run with delay searches
# keeps 2 ps, since 3 ps moved the advances by 0.31 ps.
TRIP_ONLY_STEP = 3e-12


def other(side):
    return "odd" if side == "even" else "even"


class Schedule:
    """Period-by-period plan of a front-end run at fixed trims.

    A phase is ("delay", edge), in which the pad crosses vref ahead of both samplers' edges,
    rising before the even edge and falling before the odd one for "rise" and the other way for
    "fall", and each sampler searches its own advance; or ("trip",), which searches both samplers'
    trip points, each the mean of the trips after a 0 and a 1 of the other sampler, or
    ("trip", "lower"), which searches only the trips after a 0. Each phase starts with an idle
    period.

    A trip phase keeps a row per period and sampler in trip_rows: the weights of the sampler's
    two states in its pad level, the forcing offset in volts, the update weights of the two
    states, the step, and the role: "coarse", "test" (with the state it tests) or "forced" (with
    the decision it forces). A "prime" period sets up the first forced decision before the tests.
    """

    def __init__(self, phases, trims=(0, 0)):
        self.trims = tuple(trims)
        self.start = {side: TRIM_GUESS * trim for side, trim in zip(SIDES, self.trims)}
        self.phases = []
        self.trip_rows = {}
        period = WARM_PERIODS
        for kind in phases:
            phase = {"kind": tuple(kind), "idle": period, "first": period + 1}
            if kind[0] == "delay":
                phase["steps"] = DELAY_STEPS
                phase["tail"] = tuple(range(period + 1 + len(DELAY_STEPS) - DELAY_TAIL, period + 1 + len(DELAY_STEPS)))
                period += 1 + len(DELAY_STEPS)
            else:
                period = self._trip(phase, kind[1] if len(kind) > 1 else "centre", period)
            phase["last"] = period - 1
            self.phases.append(phase)
        self.periods = period

    def _row(self, weights=(1.0, 0.0), force=0.0, update=(0.0, 0.0), step=0.0, role="idle", **extra):
        return {"weights": weights, "force": force, "update": update, "step": step, "role": role, **extra}

    def _trip(self, phase, mode, period):
        """Rows of one trip phase from its idle period on; returns the period after it."""
        if mode not in ("centre", "lower"):
            raise ValueError(f"unknown trip mode {mode!r}")
        rows = self.trip_rows
        rows[period] = {side: self._row() for side in SIDES}
        period += 1

        # both samplers together, both states of each kept equal
        coarse = TRIMMED_COARSE_STEPS if any(self.trims) else COARSE_STEPS
        phase["coarse"] = tuple(range(period, period + len(coarse)))
        for size in coarse:
            rows[period] = {side: self._row(update=(1.0, 1.0), step=size, role="coarse") for side in SIDES}
            period += 1

        # Each sampler then searches alone, the even one first. An even test follows the odd
        # decision of the period before, so the first is forced in a prime period, and an odd
        # test follows the even decision of its own period. Under "lower" every test follows
        # a 0, and both states move together.
        phase["tests"] = {}
        lower = mode == "lower"
        states = [0 if lower else index % 2 for index in range(len(FINE_STEPS) * (1 if lower else 2))]
        for side in SIDES:
            if side == "even":
                rows[period] = {"even": self._row(weights=(0.5, 0.5), role="prime"),
                                "odd": self._forced(states[0], settled=False)}
                period += 1
                forced = states[1:] + states[:1]
            else:
                forced = states
            for index, state in enumerate(states):
                weights = (1.0 - state, float(state))
                rows[period] = {side: self._row(weights=weights, update=(1.0, 1.0) if lower else weights,
                                                step=FINE_STEPS[index if lower else index // 2], role="test",
                                                state=state),
                                other(side): self._forced(forced[index], settled=False)}
                phase["tests"].setdefault(side, []).append(period)
                period += 1

        # Both are forced just past their trips at the end, a 0 and then a 1, where the even
        # one follows a known odd decision in the second period. A trip also follows older
        # decisions of the other by up to 1 mV, so only these periods, which keep the odd
        # sampler's history, check the trips found, and only in an untrimmed run.
        for decision in () if lower or any(self.trims) else (0, 1):
            rows[period] = {side: self._forced(decision, settled=True) for side in SIDES}
            period += 1
        return period

    def _forced(self, decision, settled):
        """A row that forces a decision beyond the sampler's trip.

        The pad goes FORCE past the mean of the sampler's two states. For a settled check it
        goes only DRIFT_LIMIT past the state of the forced decision instead, below the trip
        after a 0 of the other for a 0 and above that after a 1 for a 1, since the second lies
        above the first.
        """
        if not settled:
            return self._row(weights=(0.5, 0.5), force=(2.0 * decision - 1.0) * FORCE, role="forced",
                             decision=decision, check=False)
        return self._row(weights=(1.0 - decision, float(decision)), force=(2.0 * decision - 1.0) * DRIFT_LIMIT,
                         role="forced", decision=decision, check=True)

    def edge(self, period, odd=False):
        """Nominal time of an even or odd sampling edge at the sampler's clock pin."""
        return FIRST_EDGE + CLOCK_DELAY + period * CLOCK_PERIOD + (UI if odd else 0.0)

    def stop(self):
        return self.edge(self.periods) + 0.5 * CLOCK_PERIOD


def delay_schedule():
    """Both samplers on rising and falling pad edges."""
    return Schedule([("delay", "rise"), ("delay", "fall")])


def rises(side, edge):
    """Whether a sampler sees a rising pad edge in a delay phase."""
    return (edge == "rise") == (side == "even")


def _ps(value):
    return f"{value * 1e12:.4f}p"


def _steps_source(name, moments, values, edge):
    """A B source that holds values[i] from moments[i] on, each change a tanh edge with no breakpoint."""
    tau = 0.8 * edge / (2 * np.arctanh(0.8))
    terms = [f"{values[0]:.9g}"]
    for moment, old, new in zip(moments[1:], values[:-1], values[1:]):
        if new != old:
            terms.append(f"{(new - old) / 2:+.9g}*(1+tanh((time-{moment:.6e})/{tau:.4e}))")
    lines = [" ".join(terms[k:k + 4]) for k in range(0, len(terms), 4)]
    return f"B{name} {name} 0 V=" + "\n+ ".join(lines) + "\n"


def _plan(schedule):
    """Per-period values of every search control."""
    count = schedule.periods + 1
    names = ["delay_step", "use_even", "use_odd", "edges", "even_rises"]
    for side in SIDES:
        names += [f"sign_{side}", f"trip_step_{side}", f"weight0_{side}", f"weight1_{side}", f"force_{side}",
                  f"update0_{side}", f"update1_{side}"]
    plan = {name: [0.0] * count for name in names}
    plan.update({"edges": [1.0] * count, "even_rises": [1.0] * count, "weight0_even": [1.0] * count,
                 "weight0_odd": [1.0] * count})

    # A caught edge or a decision of 1 moves the state down.
    for phase in schedule.phases:
        kind = phase["kind"]
        if kind[0] != "delay":
            continue
        for index, size in enumerate(phase["steps"]):
            plan["delay_step"][phase["first"] + index] = size * 1e9
        for period in range(phase["idle"], phase["last"] + 1):
            plan["even_rises"][period] = float(kind[1] == "rise")
            for side in SIDES:
                plan[f"use_{side}"][period] = 1.0
                plan[f"sign_{side}"][period] = -1.0 if rises(side, kind[1]) else 1.0
    for period, row in schedule.trip_rows.items():
        plan["edges"][period] = 0.0
        for side in SIDES:
            entry = row[side]
            plan[f"sign_{side}"][period] = -1.0
            plan[f"trip_step_{side}"][period] = entry["step"]
            plan[f"force_{side}"][period] = entry["force"]
            for state in (0, 1):
                plan[f"weight{state}_{side}"][period] = entry["weights"][state]
                plan[f"update{state}_{side}"][period] = entry["update"][state]

    # the last state of the run holds to its end
    for name, values in plan.items():
        values[-1] = values[-2]
    return plan


def stimulus_text(schedule, vdd, vref, rscale, vref_code=blocks.VREF_CODE):
    """Sources of the front-end deck; vref is the expected reference level at vref_code."""
    plan = _plan(schedule)
    periods = range(schedule.periods + 1)
    starts = [schedule.edge(period) - UI / 2 for period in periods]
    updates = [schedule.edge(period) + STEP_CHANGE for period in periods]

    # sampling clocks, divider reset and the reference code
    text = blocks.bench_clock("clock", FIRST_EDGE, vdd) + blocks.bench_clock("clock_b", FIRST_EDGE, vdd, inverted=True)
    text += f"Vrst rst 0 PWL(0 {vdd} {_ps(RESET_END)} {vdd} {_ps(RESET_END + stimulus.EDGE)} 0)\n"
    text += stimulus.codes("vc", vref_code, 6, vdd)

    # Search controls change while no gate is open and the pad is flat, so their edges need not
    # be sharp, and tanh edges leave the time step alone where PWL corners would cut it. Each
    # sampler's level controls change half a UI before its own edges, and the update controls
    # after the even edge, while both samplers' last updates are held.
    level_controls = ["use_even", "use_odd", "edges", "even_rises"]
    for side in SIDES:
        level_controls += [f"weight0_{side}", f"weight1_{side}", f"force_{side}"]
    for name in plan:
        moments = starts if name in level_controls else updates
        text += _steps_source(name, moments, plan[name], stimulus.EDGE)

    # Each state is charged once a period through a sine-squared gate, late enough for the
    # slowest decision at ss (70 ps). A gate with corners made the time step collapse to a
    # fraction of a picosecond.
    period_ps = CLOCK_PERIOD * 1e12
    width = UPDATE_WIDTH * 1e12
    for side, odd in (("even", False), ("odd", True)):
        begin = (schedule.edge(0, odd) + UPDATE_AFTER) * 1e12
        phase = f"((time*1e12-{begin:.4f})-{period_ps:g}*floor((time*1e12-{begin:.4f})/{period_ps:g}))"
        text += f"Bgate_{side} gate_{side} 0 V=u({width:g}-{phase})*sin(3.141592654*{phase}/{width:g})^2\n"
    current = 2 * STATE_FARADS / UPDATE_WIDTH
    states = [("de", "v(delay_step)", "even", "qe"), ("do", "v(delay_step)", "odd", "qo")]
    for side, output in (("even", "qe"), ("odd", "qo")):
        for state in (0, 1):
            states.append((f"u{state}_{side}", f"v(trip_step_{side})*v(update{state}_{side})", side, output))
    for node, step, side, output in states:
        text += (f"B{node} 0 {node} I={current:.6g}*{step}*v(gate_{side})*v(sign_{side})"
                 f"*tanh((v({output})-{vdd / 2:.6g})/0.05)\n")
        text += f"C{node} {node} 0 {STATE_FARADS:g}\n"

    # The pad phase wraps a quarter period before each even edge, where the pad is flat in
    # every delay search, so the floor() jump never reaches the pad. Edges are quintic ramps and
    # the trip window a saturated cosine, smooth enough to keep the time step near its maximum.
    wrap = (schedule.edge(0) - 0.25 * CLOCK_PERIOD) * 1e12
    phase = f"((time*1e12-{wrap:.4f})-{period_ps:g}*floor((time*1e12-{wrap:.4f})/{period_ps:g}))"
    edge = PAD_EDGE * 1e12
    even_at = 0.25 * period_ps

    def ramp(share):
        clipped = f"min(1,max(0,{share}))"
        return f"({clipped})^3*(10-15*({clipped})+6*({clipped})^2)"

    advance_even = "v(de)*v(use_even)*1000"
    advance_odd = "v(do)*v(use_odd)*1000"
    first = ramp(f"({phase}-{even_at:g}+{advance_even})/{edge:g}+0.5")
    second = ramp(f"({even_at + UI * 1e12:g}-{advance_odd}-{phase})/{edge:g}+0.5")
    pulse = f"({first})*({second})"
    edges = f"{2 * vref:.6g}*(v(even_rises)*{pulse}+(1-v(even_rises))*(1-{pulse}))"
    for side in SIDES:
        text += (f"Blevel_{side} level_{side} 0 V=v(weight0_{side})*v(u0_{side})+v(weight1_{side})*v(u1_{side})"
                 f"+v(force_{side})\n")
    window = f"(0.5+0.5*tanh(8*cos(6.283185307*(time-{schedule.edge(0):.6e})/{CLOCK_PERIOD:g})))"
    levels = f"{vref:.6g}+v(level_even)*{window}+v(level_odd)*(1-{window})"
    gain = rscale / (1 + rscale)
    text += f"Bpad pad_src 0 V=(v(edges)*{edges}+(1-v(edges))*({levels}))/{gain:.6g}\n"

    # trims from the start, since the trim reference takes nanoseconds to follow a change
    text += trim_code("te", schedule.trims[0], vdd) + trim_code("to", schedule.trims[1], vdd)

    # Both samplers sit balanced at the operating point, which took 500 iterations to find, so
    # they and their latches start decided. The first judged decision comes periods later.
    text += "".join(f".ic v({node})={vdd} v({node}b)=0\n" for node in ("qe", "qo", "ae", "ao"))

    # trip states from the guess at the trims
    text += "".join(f".ic v(u{state}_{side})={schedule.start[side]:.6g}\n" for side in SIDES for state in (0, 1))
    step = blocks.MAX_STEP if any(phase["kind"][0] == "delay" for phase in schedule.phases) else TRIP_ONLY_STEP
    return text + f".tran 0.5p {_ps(schedule.stop())} 0 {_ps(step)}\n"


def _decision(time, output, moment, vdd, what):
    level = float(np.interp(moment, time, output))
    if blocks.MARGINAL[0] * vdd < level < blocks.MARGINAL[1] * vdd:
        raise ValueError(f"{what}: the sampler output is at a marginal {level:.3f} V when read")
    return int(level > vdd / 2)


def _resolved(time, positive, negative, start, stop, vdd):
    """1 or 0 as the sampler's latch resolved between start and stop, None if it did not.

    The latch node on the negative input's side wins for a decision of 1.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"too few samples of the sampler's latch between {start:g} and {stop:g} s")
    split = negative[inside] - positive[inside]
    widest = float(split[np.argmax(np.abs(split))])
    if abs(widest) < RESOLVED_SHARE * vdd:
        return None
    return int(widest > 0)


def judge(time, waves, schedule, vdd):
    """Delays and trip points of both samplers from one front-end run.

    waves holds the deck's vectors by the names in VECTORS. Delays are the advance of the pad's
    crossing of vref before the sampler's clock crossing at vdd / 2 that is just caught. Trips
    are the pad level less vref at which decisions turn from 0 to 1. Only decisions that the
    sampler resolved in its own evaluation count.
    """
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError(f"the front-end waves lack {', '.join(missing)}")
    pad, vref = waves["pad"], waves["vref"]

    # clocks at their period, bias settled
    clocks = {"even": blocks.crossings(time, waves["clk"], vdd / 2, rising=True),
              "odd": blocks.crossings(time, waves["clkb"], vdd / 2, rising=True)}
    ends = {"even": blocks.crossings(time, waves["clk"], vdd / 2, rising=False),
            "odd": blocks.crossings(time, waves["clkb"], vdd / 2, rising=False)}
    last = schedule.edge(schedule.periods - 1, odd=True) + UI / 2
    for side, edges in clocks.items():
        used = edges[(edges > schedule.edge(0) - UI) & (edges < last)]
        blocks.check_period(used, f"{side} sampling clock")
    blocks.check_settled(time, waves["vbp"], schedule.edge(0), last, SETTLED_VOLTS, "vbp")
    for phase in schedule.phases:
        for side, trim in zip(SIDES, schedule.trims):
            if trim and phase["kind"][0] == "trip":
                _check_trend(time, waves[f"{side}_trim"], [schedule.edge(period) for period in phase["tests"][side]],
                             f"the {side} sampler's trim reference")

    def clock_edge(side, period):
        nominal = schedule.edge(period, odd=side == "odd")
        near = clocks[side][np.abs(clocks[side] - nominal) < UI / 2]
        if near.size != 1:
            raise ValueError(f"no single {side} clock edge near {nominal:g} s")
        return float(near[0])

    def step(side, period):
        """Level, decision and whether the sampler resolved it in its own evaluation."""
        moment = clock_edge(side, period)
        what = f"{side} decision in period {period}"
        decided = _decision(time, waves["qe" if side == "even" else "qo"], moment + READ_AFTER, vdd, what)
        fall = ends[side][(ends[side] > moment) & (ends[side] < moment + CLOCK_PERIOD)]
        if fall.size != 1:
            raise ValueError(f"{what}: no single fall of the sampling clock after its edge")
        resolved = _resolved(time, waves[f"{side}_p"], waves[f"{side}_n"], moment, fall[0] + RESET_GRACE, vdd)
        if resolved is not None and resolved != decided:
            raise ValueError(f"{what}: the output reads {decided} but the sampler's latch resolved {resolved}")
        inside = (time > moment - 10e-12) & (time < moment + 10e-12)
        return float(np.mean(pad[inside] - vref[inside])), decided, resolved is not None

    # every search step must decide, and the idle one too, which a coarse trip step follows
    steps = {(side, period): step(side, period) for phase in schedule.phases
             for period in range(phase["idle"], phase["last"] + 1) for side in SIDES}

    result = {"vref": float(np.median(vref[time > schedule.edge(0)])), "delay": {}, "trip": {}, "band": {},
              "unresolved": {}}
    for phase in schedule.phases:
        kind = phase["kind"]
        if kind[0] == "delay":
            for side in SIDES:
                rising = rises(side, kind[1])
                edge = "rise" if rising else "fall"
                periods = phase["tail"]
                advances = [clock_edge(side, period) - blocks.crossing_near(time, pad - vref, 0.0, clock_edge(side, period),
                                                                        UI / 2, rising) for period in periods]
                caught = [steps[side, period][1] == int(rising) for period in periods]
                resolved = [steps[side, period][2] for period in periods]
                result["unresolved"][f"{side}_{edge}"] = resolved.count(False)
                what = f"the {side} sampler's {edge}-edge search"
                advance = _centre(advances, caught, resolved, phase["steps"][-1], what, "ps", 1e12)
                result["delay"].setdefault(side, {})[edge] = advance
        else:
            _judge_trips(schedule, phase, steps, result)
    return result


def _check_trend(time, volts, edges, what):
    """Fail unless the mean over the later half of the periods from edges lies within TRIM_SETTLED of the earlier.

    Each period runs from one edge to a clock period later, and its mean is taken over time.
    """
    means = []
    for edge in edges:
        inside = (time >= edge) & (time <= edge + CLOCK_PERIOD)
        if inside.sum() < 2:
            raise ValueError(f"{what}: too few samples in the period from {edge:g} s")
        means.append(np.trapezoid(volts[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    half = len(means) // 2
    moved = float(np.mean(means[-half:]) - np.mean(means[:half]))
    if abs(moved) > TRIM_SETTLED:
        raise ValueError(f"{what} moves {moved * 1e3:+.2f} mV between the halves of its sampler's own search, "
                         "so the trips drift")


def _judge_trips(schedule, phase, steps, result):
    """Trips of both samplers from a trip phase's tests, after checking the forced and coarse decisions."""
    rows = schedule.trip_rows

    def forced(periods):
        for period in periods:
            for side in SIDES:
                entry = rows[period][side]
                if entry["role"] != "forced":
                    continue
                level, decided, resolved = steps[side, period]
                if decided == entry["decision"] and resolved:
                    continue
                start = f"the {side} sampler decided {decided} at {level * 1e3:.2f} mV in period {period}"
                if entry["check"]:
                    raise ValueError(f"{start}, {DRIFT_LIMIT * 1e3:.2f} mV {'below' if entry['decision'] == 0 else 'above'} "
                                     "the trip it settled on, so the trip drifted")
                if period > phase["tests"][side][-1]:
                    raise ValueError(f"{start}, {FORCE * 1e3:.0f} mV past the trips it settled on, so the trip drifted")
                raise ValueError(f"{start}, where the pad was to force a resolved {entry['decision']} "
                                 f"{FORCE * 1e3:.0f} mV past its coarse result, so the trip moved or its band is wider")

    # each sampler's trip after a 0 and, under "centre", after a 1 of the other, once the other's forcing held
    trips = {}
    for side in SIDES:
        what = f"the {side} trip search at trims {schedule.trims}"
        tests = phase["tests"][side]
        forced(range(tests[0] - 1, tests[-1] + 1))
        result["unresolved"][f"{side}_trip"] = sum(not steps[side, period][2] for period in tests)
        trips[side] = {}
        for state in sorted({rows[period][side]["state"] for period in tests}):
            chosen = [steps[side, period] for period in tests if rows[period][side]["state"] == state]
            levels, decided, resolved = zip(*chosen)
            trips[side][state] = _bracket(levels, [value == 1 for value in decided], resolved,
                                          f"{what} after a {state} of the {other(side)} sampler")

    # the last periods no more than DRIFT_LIMIT past the trips found
    forced(range(phase["tests"]["odd"][-1] + 1, phase["last"] + 1))

    # Each coarse decision of an untrimmed run followed a known decision of the other, and it
    # must agree with the trip found after that decision within DRIFT_LIMIT.
    for side in SIDES if not any(schedule.trims) else ():
        for period in phase["coarse"]:
            before = steps["odd", period - 1][1] if side == "even" else steps["even", period][1]
            level, decided, resolved = steps[side, period]
            trip = trips[side].get(before)
            if trip is None or not resolved:
                continue
            if (decided and level < trip - DRIFT_LIMIT) or (not decided and level > trip + DRIFT_LIMIT):
                raise ValueError(f"the {side} trip search at trims {schedule.trims} decided {decided} at "
                                 f"{level * 1e3:.2f} mV in period {period}, {abs(level - trip) * 1e3:.2f} mV "
                                 f"{'below' if decided else 'above'} the trip it settled on, so the trip drifted")

    for side in SIDES:
        if 1 in trips[side]:
            result["trip"][side] = 0.5 * (trips[side][0] + trips[side][1])
            result["band"][side] = trips[side][1] - trips[side][0]
        else:
            result["trip"][side] = trips[side][0]


def _split(values, turned, resolved, what, unit, scale):
    """The largest resolved value that left the decision unturned and the smallest that turned it."""
    values = np.asarray(values, dtype=float)
    turned = np.asarray(turned, dtype=bool)
    resolved = np.asarray(resolved, dtype=bool)
    shown = ", ".join(f"{scale * value:.2f} {unit}: {int(flag) if counts else 'unresolved'}"
                      for value, flag, counts in zip(values, turned, resolved))
    values, turned = values[resolved], turned[resolved]
    if turned.all() or not turned.any():
        raise ValueError(f"{what} did not settle on its result ({shown})")
    return values[~turned].max(), values[turned].min(), shown


def _bracket(levels, ones, resolved, what):
    """Middle of the highest level that decided 0 and the lowest that decided 1, from resolved tests.

    The two may overlap by OVERLAP_LIMIT at most.
    """
    below, above, shown = _split(levels, ones, resolved, what, "mV", 1e3)
    if below - above > OVERLAP_LIMIT:
        raise ValueError(f"{what} decided 0 up to {(below - above) * 1e3:.2f} mV above a 1, so the trip drifted ({shown})")
    return 0.5 * (below + above)


def _centre(values, turned, resolved, step, what, unit, scale):
    """Middle of the largest value that left the decision unturned and the smallest that turned it.

    Only resolved steps count. Both kinds must occur among them, and they may lie at most
    TAIL_SPREAD steps apart either way.
    """
    below, above, shown = _split(values, turned, resolved, what, unit, scale)
    if abs(below - above) > TAIL_SPREAD * step:
        raise ValueError(f"{what} turned over a band wider than {TAIL_SPREAD} steps ({shown})")
    return 0.5 * (below + above)


def run(bench, schedule, name):
    """Simulate a schedule on the bench and judge it."""
    text = stimulus_text(schedule, bench.vdd, bench.vref_step * blocks.VREF_CODE, bench.rscale)
    bench.simulate("model_frontend", name, text, replace={r"^wrdata frontend\.txt": f"wrdata {name}.txt"})
    time, waves = bench.wave(f"{name}.txt", len(VECTORS))
    if time[-1] < schedule.stop() - 1e-12:
        raise ValueError(f"{name}.txt ends at {time[-1]:g} s, before {schedule.stop():g} s")
    return judge(time, dict(zip(VECTORS, waves)), schedule, bench.vdd)


def ladder_deck():
    """A deck that solves the ladder's operating point at each code and prints its level.

    Plain Newton failed after its 100 iterations at every code and gmin stepping then converged,
    so each operating point starts with gmin stepping (noopiter), at a third of the cost and the
    same levels.
    """
    lines = ["* ladder levels", ".param vt_sigma=0", ".option rshunt=1e9 noopiter", ".csparam supply={vdd}",
             "Vdd vdd 0 {vdd}"]
    lines += [f"Vb{bit} b{bit} 0 0" for bit in range(6)]
    lines += ["Xladder b0 b1 b2 b3 b4 b5 ladder vdd 0 vref_dac", ".control", "let code = 0", "while code < 64"]
    for bit in range(6):
        lines += [f"  let level = supply*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))",
                  f"  alter vb{bit} dc = $&level"]
    lines += ["  op", "  let out = v(ladder)", "  echo ladder.level_$&code = $&out", "  let code = code + 1", "end",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder(bench):
    """Reference level at every code, from an operating point of a ladder on its own at each code.

    A dc sweep that stepped the code bits lost its operating point at ss when a bit jumped, and
    one that moved the bits over half codes took twice the iterations of 64 operating points.
    """
    log = bench.simulate("ladder", "ladder", "", body=ladder_deck().split("\n", 1)[1])
    names = [f"ladder.level_{code}" for code in range(64)]
    found = spice.values(log, names)
    levels = np.array([found[name] for name in names])
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"the ladder's level falls at code {int(np.argmin(np.diff(levels))) + 1}")
    return levels


def measure(bench):
    """Pad-to-decision delays, untrimmed trips and trim steps of both samplers, and the ladder.

    Each sampler's trim step comes from its trips at +TRIM_PROBE and -TRIM_PROBE, both taken
    after zeros of the other sampler, which lie below the mean over its decisions by about the
    same at both codes: against trips searched as in the untrimmed run the step moved by 2 % at
    most. Both samplers share a probe code in each run, so the pad stays within a few
    millivolts of one level.
    """
    result = run(bench, delay_schedule(), "delays")
    trips = run(bench, Schedule([("trip",)]), "trips")
    result.update(trip=trips["trip"], band=trips["band"])
    result["unresolved"].update(trips["unresolved"])
    up = run(bench, Schedule([("trip", "lower")], trims=(TRIM_PROBE, TRIM_PROBE)), "probe_up")["trip"]
    down = run(bench, Schedule([("trip", "lower")], trims=(-TRIM_PROBE, -TRIM_PROBE)), "probe_down")["trip"]
    result["pad_to_decision"] = {side: 0.5 * (result["delay"][side]["rise"] + result["delay"][side]["fall"])
                                 for side in SIDES}
    result["trim_step"] = {side: (up[side] - down[side]) / (2 * TRIM_PROBE) for side in SIDES}
    result["probes"] = {"up": up, "down": down}
    result["ladder"] = ladder(bench)
    return result


def trip_points(bench, trim_even, trim_odd, name="trips"):
    """Pad level less vref at which each sampler turns from 0 to 1 at the given trims, mean over the other's decision."""
    return run(bench, Schedule([("trip",)], trims=(trim_even, trim_odd)), name)["trip"]
