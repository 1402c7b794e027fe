"""Front-end searches: schedule, search controls and judging of the check periods"""

import re

import numpy as np
import pytest

from haglane import blocks, frontend, spice
from haglane.measure import read_wrdata
from haglane.stimulus import CLOCK_PERIOD, UI

VDD = 0.7
VREF = 0.096
STEP = 0.25e-12


def test_a_delay_phase_has_an_idle_period_then_its_steps_and_ends_on_its_tail():
    schedule = frontend.delay_schedule()
    rise, fall = schedule.phases
    assert rise["idle"] == frontend.WARM_PERIODS
    assert rise["tail"] == tuple(range(rise["last"] - frontend.DELAY_TAIL + 1, rise["last"] + 1))
    assert fall["idle"] == rise["last"] + 1
    assert schedule.periods == fall["last"] + 1
    assert schedule.edge(3, odd=True) - schedule.edge(3) == pytest.approx(UI)


def test_an_even_test_follows_the_forced_odd_decision_that_names_its_state_and_an_odd_one_the_even():
    schedule = frontend.Schedule([("trip",)])
    phase = schedule.phases[0]
    rows = schedule.trip_rows
    assert [rows[period]["even"]["step"] for period in phase["coarse"]] == list(frontend.COARSE_STEPS)
    for period in phase["tests"]["even"]:
        assert rows[period]["even"]["state"] == rows[period - 1]["odd"]["decision"]
    for period in phase["tests"]["odd"]:
        assert rows[period]["odd"]["state"] == rows[period]["even"]["decision"]
    for side in ("even", "odd"):
        states = [rows[period][side]["state"] for period in phase["tests"][side]]
        assert states.count(0) == states.count(1) == len(frontend.FINE_STEPS)
        for state in (0, 1):
            steps = [rows[period][side]["step"] for period in phase["tests"][side] if rows[period][side]["state"] == state]
            assert steps == list(frontend.FINE_STEPS)
    assert phase["tests"]["odd"][0] == phase["tests"]["even"][-1] + 1
    assert schedule.periods == phase["last"] + 1


def test_a_trimmed_search_starts_at_its_guess_and_reaches_20_mv_and_an_untrimmed_one_12_mv():
    trimmed = frontend.Schedule([("trip",)], trims=(8, -3))
    untrimmed = frontend.Schedule([("trip",)])
    assert trimmed.start == {"even": pytest.approx(24e-3), "odd": pytest.approx(-9e-3)}
    assert untrimmed.start == {"even": 0.0, "odd": 0.0}
    for schedule, reach in ((trimmed, 20e-3), (untrimmed, 12e-3)):
        phase = schedule.phases[0]
        coarse = [schedule.trip_rows[period]["even"]["step"] for period in phase["coarse"]]
        assert sum(coarse) + sum(frontend.FINE_STEPS) > reach > sum(coarse[1:]) + sum(frontend.FINE_STEPS)
    text = frontend.stimulus_text(trimmed, VDD, VREF, 1.0)
    assert ".ic v(u0_even)=0.024\n" in text and ".ic v(u1_odd)=-0.009\n" in text


def test_under_lower_every_test_follows_a_zero_both_states_move_together_and_nothing_is_checked():
    schedule = frontend.Schedule([("trip", "lower")], trims=(8, 8))
    phase = schedule.phases[0]
    rows = schedule.trip_rows
    for period in phase["tests"]["even"]:
        assert rows[period - 1]["odd"]["decision"] == 0
    for period in phase["tests"]["odd"]:
        assert rows[period]["even"]["decision"] == 0
    for side in ("even", "odd"):
        assert [rows[period][side]["step"] for period in phase["tests"][side]] == list(frontend.FINE_STEPS)
        assert {rows[period][side]["update"] for period in phase["tests"][side]} == {(1.0, 1.0)}
    assert not any(row[side].get("check") for row in rows.values() for side in ("even", "odd"))
    assert phase["last"] == phase["tests"]["odd"][-1]
    with pytest.raises(ValueError, match="unknown trip mode"):
        frontend.Schedule([("trip", "middle")])


def test_the_last_two_periods_force_both_samplers_just_past_their_trips():
    schedule = frontend.Schedule([("trip",)])
    rows = schedule.trip_rows
    last = schedule.phases[0]["last"]
    for period, decision in ((last - 1, 0), (last, 1)):
        for side in ("even", "odd"):
            row = rows[period][side]
            assert (row["role"], row["decision"], row["check"]) == ("forced", decision, True)
            assert row["force"] == pytest.approx((2 * decision - 1) * frontend.DRIFT_LIMIT)
            assert row["weights"] == (1.0 - decision, float(decision))


@pytest.mark.parametrize("edge, even_sign, odd_sign", [("rise", -1.0, 1.0), ("fall", 1.0, -1.0)])
def test_a_delay_phase_moves_both_samplers_each_on_its_own_edge(edge, even_sign, odd_sign):
    schedule = frontend.Schedule([("delay", edge)])
    plan = frontend._plan(schedule)
    first = schedule.phases[0]["first"]
    assert plan["sign_even"][first] == even_sign
    assert plan["sign_odd"][first] == odd_sign
    assert plan["use_even"][first] == plan["use_odd"][first] == 1.0
    assert plan["even_rises"][first] == float(edge == "rise")
    assert plan["edges"][first] == 1.0
    assert frontend.rises("even", edge) == (edge == "rise")
    assert frontend.rises("odd", edge) == (edge == "fall")


def test_the_plan_carries_each_rows_weights_forcing_and_updates():
    schedule = frontend.Schedule([("trip",)])
    plan = frontend._plan(schedule)
    phase = schedule.phases[0]
    test = phase["tests"]["even"][1]
    assert plan["edges"][test] == 0.0
    assert plan["sign_even"][test] == plan["sign_odd"][test] == -1.0
    assert (plan["weight0_even"][test], plan["weight1_even"][test]) == (0.0, 1.0)
    assert (plan["update0_even"][test], plan["update1_even"][test]) == (0.0, 1.0)
    assert plan["trip_step_even"][test] == frontend.FINE_STEPS[0]
    assert plan["trip_step_odd"][test] == 0.0
    assert (plan["weight0_odd"][test], plan["weight1_odd"][test]) == (0.5, 0.5)
    assert plan["force_odd"][test] == frontend.FORCE * (2.0 * schedule.trip_rows[test]["odd"]["decision"] - 1.0)
    assert plan["force_even"][test] == 0.0
    assert all(values[-1] == values[-2] for values in plan.values())


def test_trims_are_held_from_the_start():
    text = frontend.stimulus_text(frontend.Schedule([("trip",)], trims=(5, -3)), VDD, VREF, 1.0)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line[:3] in ("Vte", "Vto")}
    assert [levels[f"te{bit}"] for bit in range(6)] == [VDD, 0, VDD, 0, 0, 0]
    assert [levels[f"to{bit}"] for bit in range(6)] == [VDD, VDD, 0, 0, 0, VDD]


def test_only_a_run_without_delay_searches_takes_the_longer_step():
    step = {}
    for name, schedule in (("delays", frontend.delay_schedule()), ("trips", frontend.Schedule([("trip",)]))):
        text = frontend.stimulus_text(schedule, VDD, VREF, 1.0)
        step[name] = float(re.search(r"^\.tran \S+ \S+ 0 ([0-9.]+)p$", text, re.M).group(1)) * 1e-12
    assert step["delays"] == pytest.approx(2e-12)
    assert step["trips"] == pytest.approx(frontend.TRIP_ONLY_STEP)


def test_search_controls_hold_each_value_from_its_change_without_breakpoints():
    text = frontend._steps_source("delay_step", [0.0, 1e-9, 2e-9], [0.0, 4.0, 2.0], 12e-12)
    assert "PWL" not in text
    expression = text.split("V=", 1)[1].replace("\n+", "")
    expression = re.sub(r"tanh", "np.tanh", expression)
    for moment, expected in ((0.5e-9, 0.0), (1.5e-9, 4.0), (2.5e-9, 2.0)):
        assert eval(expression, {"np": np, "time": moment}) == pytest.approx(expected, abs=1e-9)


def test_the_ladder_deck_starts_each_operating_point_with_gmin_stepping():
    deck = frontend.ladder_deck()
    assert ".option rshunt=1e9 noopiter" in deck
    assert deck.count("alter vb") == 6 and "while code < 64" in deck


def held(time, schedule, values, odd=False):
    """A sampler output holding values[k] from just after sampling edge k."""
    output = np.zeros(time.size)
    for period, value in enumerate(values):
        start = schedule.edge(period, odd) + 20e-12
        output[time >= start] = VDD * value
    return output


def latch(time, schedule, values, unresolved=(), odd=False):
    """The sampler's latch nodes: the winner of each period rises while the clock is high.

    values[k] is 1 where the negative side wins. An unresolved period leaves both halfway.
    """
    positive, negative = np.zeros(time.size), np.zeros(time.size)
    for period, value in enumerate(values):
        edge = schedule.edge(period, odd)
        rise = np.clip((time - edge - 15e-12) / 10e-12, 0, 1) * np.clip((edge + UI + 3e-12 - time) / 5e-12, 0, 1)
        if period in unresolved:
            positive += 0.3 * VDD * rise
            negative += 0.3 * VDD * rise
        else:
            (negative if value else positive)[:] += VDD * rise
    return positive, negative


def square(time, first, edge=4e-12):
    """A clock rising at first and every period after, with linear edges centred on the times."""
    volts = np.zeros(time.size)
    for moment in first + CLOCK_PERIOD * np.arange(int(time[-1] / CLOCK_PERIOD) + 1):
        volts += VDD * (np.clip((time - moment) / edge + 0.5, 0, 1) - np.clip((time - moment - UI) / edge + 0.5, 0, 1))
    return volts


DELAY_SHARES = (-0.5, 0.5, -0.5, 0.5)


def waves_of(time, schedule, pad, even, odd, unresolved=(), disagree=()):
    """The deck's vectors for given pad and per-period decisions of both samplers.

    An unresolved period leaves the latch undecided and the output at the decision before it,
    and in a disagreeing period the output reads the other way from the latch.
    """
    latches = {}
    outputs = []
    for side, values in (("even", even), ("odd", odd)):
        latches[side] = latch(time, schedule, values, unresolved.get(side, ()) if isinstance(unresolved, dict)
                              else unresolved, odd=side == "odd")
        values = list(values)
        stale = unresolved.get(side, ()) if isinstance(unresolved, dict) else unresolved
        for period in sorted(stale):
            values[period] = values[period - 1]
        for period in disagree:
            values[period] = 1 - values[period]
        outputs.append(values)
    return {"pad": pad, "vref": np.full(time.size, VREF), "clk": square(time, schedule.edge(0)),
            "clkb": square(time, schedule.edge(0, odd=True)), "qe": held(time, schedule, outputs[0]),
            "qo": held(time, schedule, outputs[1], odd=True), "vbp": np.full(time.size, 0.36),
            "outp": np.zeros(time.size), "outn": np.zeros(time.size),
            "even_p": latches["even"][0], "even_n": latches["even"][1],
            "odd_p": latches["odd"][0], "odd_n": latches["odd"][1],
            "even_trim": np.full(time.size, 0.37), "odd_trim": np.full(time.size, 0.37)}


def delay_run(advances, flip=(), shares=DELAY_SHARES, unresolved=()):
    """A rising-edge delay phase with known advances: the even sampler's rising and the odd one's falling.

    The tail sits at the given multiples of the last step about the answers, and flip names
    periods whose decisions come out the other way.
    """
    schedule = frontend.Schedule([("delay", "rise")])
    phase = schedule.phases[0]
    time = np.arange(0, schedule.stop() + 50e-12, STEP)
    offsets = {period: share * phase["steps"][-1] for period, share in zip(phase["tail"], shares)}
    pad = np.zeros(time.size)
    for period in range(schedule.periods):
        edge = schedule.edge(period)
        whole = (time >= edge - UI / 2) & (time < edge + CLOCK_PERIOD - UI / 2)
        shift = offsets.get(period, 0.0)
        rise = np.clip((time - (edge - advances[0] - shift)) / 30e-12 + 0.5, 0, 1)
        fall = np.clip((edge + UI - advances[1] - shift - time) / 30e-12 + 0.5, 0, 1)
        pad[whole] = (2 * VREF * rise * fall)[whole]
    caught = [int(offsets.get(period, 0.0) > 0) for period in range(schedule.periods)]
    for period in flip:
        caught[period] = 1 - caught[period]

    # a caught falling edge leaves the odd sampler at 0
    missed = [1 - value for value in caught]
    return frontend.judge(time, waves_of(time, schedule, pad, caught, missed, unresolved), schedule, VDD), schedule


class Pair:
    """Two model samplers whose trips move with the other's last decision.

    The even trip is its centre plus half its band after a 1 of the odd sampler and less half
    after a 0, and the odd one follows the even decision of its own period likewise. drift moves
    both centres per period, and a level within blind of a trip leaves the latch unresolved.
    """

    def __init__(self, centres, bands=(0.0, 0.0), drift=0.0, blind=0.0):
        self.centres, self.bands, self.drift, self.blind = centres, bands, drift, blind

    def run(self, schedule):
        """The search as the deck runs it: levels, decisions and unresolved periods of each side."""
        states = {side: [schedule.start[side]] * 2 for side in ("even", "odd")}
        levels = {"even": [0.0] * schedule.periods, "odd": [0.0] * schedule.periods}
        decided = {"even": [0] * schedule.periods, "odd": [0] * schedule.periods}
        stale = {"even": [], "odd": []}
        last = {"even": 0, "odd": 0}
        for period in range(schedule.periods):
            rows = schedule.trip_rows.get(period)
            for index, side in enumerate(("even", "odd")):
                row = rows[side] if rows else None
                level = 0.0
                if row:
                    level = row["weights"][0] * states[side][0] + row["weights"][1] * states[side][1] + row["force"]
                before = last["odd"] if side == "even" else last["even"]
                trip = self.centres[index] + self.drift * period + self.bands[index] * (before - 0.5)
                if abs(level - trip) < self.blind:
                    stale[side].append(period)
                else:
                    last[side] = int(level > trip)
                levels[side][period], decided[side][period] = level, last[side]
                if row:
                    for state in (0, 1):
                        move = row["step"] * row["update"][state]
                        states[side][state] += -move if last[side] else move
        return levels, decided, stale


def trip_waves(pair, trims, disagree=(), mode="centre"):
    """The deck's vectors for a trip run against a model pair, and its schedule."""
    schedule = frontend.Schedule([("trip", mode)], trims=trims)
    levels, decided, stale = pair.run(schedule)
    time = np.arange(0, schedule.stop() + 50e-12, STEP)
    pad = np.full(time.size, VREF)
    for period in range(schedule.periods):
        for side, shift in (("even", 0.0), ("odd", UI)):
            edge = schedule.edge(period) + shift
            pad[(time >= edge - UI / 2) & (time < edge + UI / 2)] = VREF + levels[side][period]
    return time, waves_of(time, schedule, pad, decided["even"], decided["odd"], stale, disagree), schedule


def trip_run(pair, trims=(0, 0), disagree=(), mode="centre"):
    time, waves, schedule = trip_waves(pair, trims, disagree, mode)
    return frontend.judge(time, waves, schedule, VDD)


def test_the_delay_tail_gives_the_advances_it_dithers_about():
    found, _ = delay_run((4e-12, -2e-12))
    assert found["delay"]["even"]["rise"] == pytest.approx(4e-12, abs=0.05e-12)
    assert found["delay"]["odd"]["fall"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert found["unresolved"] == {"even_rise": 0, "odd_fall": 0}
    swapped, _ = delay_run((-3e-12, 5e-12))
    assert swapped["delay"]["even"]["rise"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert swapped["delay"]["odd"]["fall"] == pytest.approx(5e-12, abs=0.05e-12)


def test_a_delay_threshold_that_moves_with_the_last_decision_reads_at_its_middle():
    phase = delay_run((4e-12, 1e-12))[1].phases[0]
    step = frontend.DELAY_STEPS[-1]
    found, _ = delay_run((4e-12, 1e-12), flip=(phase["tail"][1], phase["tail"][2]))
    assert found["delay"]["even"]["rise"] == pytest.approx(4e-12, abs=0.05e-12)
    found, _ = delay_run((4e-12, 1e-12), flip=(phase["tail"][1],))
    assert found["delay"]["even"]["rise"] == pytest.approx(4e-12 + step / 2, abs=0.05e-12)


def test_a_delay_tail_that_never_turns_turns_over_a_wide_band_or_has_nothing_resolved_fails():
    phase = delay_run((4e-12, 1e-12))[1].phases[0]
    with pytest.raises(ValueError, match="edge search did not settle"):
        delay_run((4e-12, 1e-12), shares=(0.5, 1.5, 2.5, 3.5))
    with pytest.raises(ValueError, match="wider than"):
        delay_run((4e-12, 1e-12), shares=(-3.5, 3.5, -0.5, 0.5), flip=phase["tail"][:2])
    with pytest.raises(ValueError, match="edge search did not settle.*unresolved"):
        delay_run((4e-12, 1e-12), shares=(-0.5, 0.5, -1.5, -2.5), unresolved=(phase["tail"][1],))


@pytest.mark.parametrize("centres, bands", [((-0.9e-3, 0.4e-3), (2.0e-3, 1.6e-3)), ((1.3e-3, -0.7e-3), (0.0, 0.0)),
                                            ((2.2e-3, 2.3e-3), (3.0e-3, 2.6e-3))])
def test_the_centre_of_a_pair_that_moves_with_the_others_decision_is_found(centres, bands):
    found = trip_run(Pair(centres, bands))
    for index, side in enumerate(("even", "odd")):
        assert found["trip"][side] == pytest.approx(centres[index], abs=0.25e-3)
        assert found["band"][side] == pytest.approx(bands[index], abs=0.5e-3)


@pytest.mark.parametrize("trims", [(8, 8), (-8, -8)])
def test_a_probe_finds_the_centre_at_its_trims(trims):
    sign = trims[0] / 8
    centres = (sign * 30.1e-3, sign * 22.4e-3)
    found = trip_run(Pair(centres, (2.0e-3, 3.0e-3)), trims=trims)
    assert found["trip"]["even"] == pytest.approx(centres[0], abs=0.25e-3)
    assert found["trip"]["odd"] == pytest.approx(centres[1], abs=0.25e-3)
    assert found["band"]["odd"] == pytest.approx(3.0e-3, abs=0.5e-3)


@pytest.mark.parametrize("trims", [(8, 8), (-8, -8)])
def test_a_lower_probe_finds_the_trip_after_zeros_of_the_other(trims):
    sign = trims[0] / 8
    centres = (sign * 30.1e-3, sign * 22.4e-3)
    found = trip_run(Pair(centres, (2.0e-3, 3.0e-3)), trims=trims, mode="lower")
    assert found["trip"]["even"] == pytest.approx(centres[0] - 1.0e-3, abs=0.25e-3)
    assert found["trip"]["odd"] == pytest.approx(centres[1] - 1.5e-3, abs=0.25e-3)
    assert found["band"] == {}


def test_an_unresolved_test_is_left_out():
    found = trip_run(Pair((-0.9e-3, 0.4e-3), (2.0e-3, 1.6e-3), blind=0.06e-3))
    assert found["trip"]["even"] == pytest.approx(-0.9e-3, abs=0.25e-3)
    assert found["trip"]["odd"] == pytest.approx(0.4e-3, abs=0.25e-3)


def test_a_trip_outside_the_reach_fails():
    with pytest.raises(ValueError, match="did not settle"):
        trip_run(Pair((21e-3, 0.0)))
    with pytest.raises(ValueError, match="did not settle"):
        trip_run(Pair((-70e-3, -20e-3)), trims=(-8, -8))


def test_a_band_too_wide_for_the_force_fails_on_the_forced_decision():
    with pytest.raises(ValueError, match="where the pad was to force a resolved"):
        trip_run(Pair((0.0, 0.0), (14e-3, 14e-3)))


@pytest.mark.parametrize("drift", [0.2e-3, -0.2e-3, 0.4e-3, -0.4e-3])
def test_an_untrimmed_trip_that_drifts_by_1_6_mv_a_nanosecond_or_more_fails(drift):
    for bands in ((0.0, 0.0), (1.0e-3, 1.0e-3), (2.0e-3, 2.5e-3)):
        with pytest.raises(ValueError, match="drifted|did not settle|trip moved"):
            trip_run(Pair((-0.9e-3, 0.4e-3), bands, drift=drift))


@pytest.mark.parametrize("trims, span, mode", [((0, 0), 9e-3, "centre"), ((8, 8), 40e-3, "centre"),
                                               ((-8, -8), 40e-3, "centre"), ((8, 8), 40e-3, "lower"),
                                               ((-8, -8), 40e-3, "lower")])
def test_a_settled_pair_passes_wherever_its_trips_lie_in_reach(trims, span, mode):
    sign = -1 if trims[0] < 0 else 1
    for centre in np.linspace(-span, span, 23) if trims[0] == 0 else sign * np.linspace(8e-3, span, 17):
        for bands, blind in (((0.0, 0.0), 0.0), ((2.1e-3, 1.3e-3), 0.01e-3), ((3.0e-3, 2.6e-3), 0.0)):
            centres = (centre + 0.137e-3, centre - 0.37e-3)
            found = trip_run(Pair(centres, bands, blind=blind), trims=trims, mode=mode)
            for index, side in enumerate(("even", "odd")):
                expected = centres[index] - (bands[index] / 2 if mode == "lower" else 0.0)
                assert found["trip"][side] == pytest.approx(expected, abs=0.25e-3)


def test_a_trim_reference_that_creeps_fails_a_trimmed_run_and_one_that_ripples_passes():
    time, waves, schedule = trip_waves(Pair((20e-3, 21e-3), (1.0e-3, 1.0e-3)), (8, 8))
    waves["odd_trim"] = 0.37 + 2e-3 * np.sin(2 * np.pi * time / CLOCK_PERIOD)
    frontend.judge(time, waves, schedule, VDD)
    waves["odd_trim"] = 0.37 + 10e-3 * np.clip((time - schedule.edge(2)) / 4e-9, 0, 1)
    with pytest.raises(ValueError, match="the odd sampler's trim reference moves \\+[0-9.]+ mV .* own search, so the trips"):
        frontend.judge(time, waves, schedule, VDD)

    # with every trim off the reference carries no current to the samplers
    time, waves, schedule = trip_waves(Pair((-0.9e-3, 0.4e-3), (1.0e-3, 1.0e-3)), (0, 0))
    waves["odd_trim"] = 0.37 + 10e-3 * np.clip((time - schedule.edge(2)) / 4e-9, 0, 1)
    frontend.judge(time, waves, schedule, VDD)


def test_an_output_that_disagrees_with_its_latch_fails():
    schedule = frontend.Schedule([("trip",)])
    period = schedule.phases[0]["tests"]["even"][3]
    with pytest.raises(ValueError, match=f"decision in period {period}: the output reads . but .* resolved ."):
        trip_run(Pair((-0.9e-3, 0.4e-3), (2.0e-3, 1.6e-3)), disagree=(period,))


def test_a_marginal_decision_or_a_missing_vector_fails():
    schedule = frontend.Schedule([("trip",)])
    time = np.arange(0, schedule.stop() + 50e-12, STEP)
    marginal = np.full(time.size, VDD / 2)
    waves = dict(zip(frontend.VECTORS, [np.full(time.size, VREF)] * len(frontend.VECTORS)))
    waves.update({"clk": square(time, schedule.edge(0)), "clkb": square(time, schedule.edge(0, odd=True)),
                  "qe": marginal, "qo": marginal, "vbp": np.full(time.size, 0.36)})
    with pytest.raises(ValueError, match="marginal"):
        frontend.judge(time, waves, schedule, VDD)
    del waves["odd_n"]
    with pytest.raises(ValueError, match="lack odd_n"):
        frontend.judge(time, waves, schedule, VDD)


# pad drive

def pad_step(folder, farads):
    """Time, source and pad of the front-end deck's pad drive after a 1 V step, on a pad of the given capacitance."""
    deck = (spice.ROOT / "benches" / "model_frontend.sp").read_text()
    drive = re.search(r"^\* pad edge[^\n]*\n(.*?)\n\n", deck, re.M | re.S)
    assert drive, "benches/model_frontend.sp has no pad edge block"
    cells, count = re.subn(r"^(Cpad \S+ \S+) \S+", rf"\g<1> {farads:g}", spice.cells_text(["pad", "termination"]),
                           flags=re.M)
    assert count == 1
    text = ("* pad drive\n.param cscale=1 rscale=1\n" + cells + "Vpad pad_src 0 pwl(0 0 10p 0 10.2p 1)\n"
            + drive.group(1) + "\n.control\ntran 0.02p 60p\nwrdata pad.txt v(pad_src) v(pad)\nquit\n.endc\n")
    name = f"pad_{farads * 1e15:.0f}f"
    spice.run(text, folder / name, name)
    time, (source, pad) = read_wrdata(folder / name / "pad.txt")
    return time, source, pad


def test_the_pad_edge_keeps_its_shape_whatever_the_pads_capacitance(tmp_path):
    edges = {}
    for farads in (150e-15, 1500e-15):
        time, source, pad = pad_step(tmp_path, farads)
        start = blocks.crossing_near(time, source, 0.5, 10e-12, 5e-12, rising=True)
        edges[farads] = np.interp(np.arange(0, 50e-12, 0.1e-12), time, pad)
        lag = blocks.crossing_near(time, pad, 0.25, 35e-12, 25e-12, rising=True) - start
        print(f"pad of {farads * 1e15:.0f} fF: final {pad[-1]:.4f} V, half way {lag * 1e12:.2f} ps after the source")

        # 50 ohm into 50 ohm and 150 fF: half the step, 3.75 ps time constant
        assert pad[-1] == pytest.approx(0.5, abs=1e-3)
        assert lag == pytest.approx(np.log(2) * 3.75e-12, abs=0.2e-12)
    assert np.abs(edges[150e-15] - edges[1500e-15]).max() < 0.1e-3
