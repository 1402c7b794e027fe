"""Clock walk bench: lost periods, worst seeds and the duty walk"""

import numpy as np
import pytest

from haglane import clock_walk
from haglane.stimulus import CLOCK_PERIOD, UI

VDD = 0.7
START = clock_walk.CLOCK_START


def clock(time, high, delay=30e-12, edge=4e-12, drop=()):
    """A clock of the walk's period with the given high time and linear edges; periods in drop stay low."""
    rises = delay + CLOCK_PERIOD * np.array([k for k in range(int(time[-1] / CLOCK_PERIOD) + 2) if k not in drop])
    corners = np.ravel(np.column_stack([rises - edge / 2, rises + edge / 2, rises + high - edge / 2,
                                        rises + high + edge / 2]))
    levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def test_lost_periods_counts_each_missing_edge_once():
    edges = START + CLOCK_PERIOD * np.array([0, 1, 2, 5, 6, 7, 8])
    lost, extra = clock_walk.lost_periods(edges, START - CLOCK_PERIOD / 2, edges[-1] + CLOCK_PERIOD / 2)
    assert [count for _, count in lost] == [2]
    assert lost[0][0] == pytest.approx(edges[2])
    assert extra == 0


def test_a_clock_that_dies_before_the_end_loses_the_rest():
    edges = START + CLOCK_PERIOD * np.arange(4)
    lost, _ = clock_walk.lost_periods(edges, START - CLOCK_PERIOD / 2, START + 10.5 * CLOCK_PERIOD)
    assert sum(count for _, count in lost) == 7


def test_an_extra_divider_count_is_counted():
    edges = START + CLOCK_PERIOD * np.array([0, 1, 1.3, 2, 3])
    lost, extra = clock_walk.lost_periods(edges, START - CLOCK_PERIOD / 2, edges[-1] + CLOCK_PERIOD / 2)
    assert lost == [] and extra == 1


def test_a_garbled_edge_list_fails():
    with pytest.raises(ValueError):
        clock_walk.lost_periods([START, np.nan], START, START + CLOCK_PERIOD)


def test_a_walk_with_a_dead_stretch_names_its_first_code():
    steps, stop = clock_walk.walk_plan()
    time = np.arange(0, stop + 1e-12, 0.25e-12)
    spine = clock(time, UI, delay=START)
    dead = range(40, 60)
    waves = {"spine": spine, "clk": clock(time, UI - 10e-12, delay=START + 150e-12, drop=dead),
             "clkb": clock(time, UI + 10e-12, delay=START + 150e-12 + UI, drop=dead)}
    for name, shift in (("div_even", 160e-12), ("div_odd", 160e-12 + UI)):
        toggles = START + shift + CLOCK_PERIOD * np.array([k for k in range(200) if k not in dead])
        waves[name] = np.interp(time, np.repeat(toggles, 2) + np.tile([-2e-12, 2e-12], toggles.size),
                                np.tile([0, VDD, VDD, 0], toggles.size)[:2 * toggles.size])
    figures = clock_walk.judge_walk(time, waves, VDD, "ss", 1.0)
    assert figures["lost_periods"] > 4 * len(dead) - 8
    live = clock_walk.code_at(START + 150e-12 + 40 * CLOCK_PERIOD, steps)
    assert 0 < figures["first_lost_code"] <= live
    assert figures["narrowest_pulse_ps"] == pytest.approx(1e12 * (UI - 10e-12), abs=0.1)
    assert figures["dce_ps"] == pytest.approx(0.0, abs=0.1)


def test_the_worst_seeds_are_the_two_extremes_in_either_order():
    assert clock_walk.worst_seeds({1: -3e-12, 2: 9e-12, 3: -12e-12}) == [3, 2]
    assert clock_walk.worst_seeds({3: -12e-12, 2: 9e-12, 1: -3e-12}) == [3, 2]
    with pytest.raises(ValueError):
        clock_walk.worst_seeds({})


def linear_walk(error, start, steps, detector_error=0.0):
    """Training's duty walk one code at a time, as the sequencer runs it."""
    bias = detector_error if error(start) > 0 else -detector_error
    up = error(start) + bias > 0
    code = start
    for _ in range(steps):
        if (up and code == 63) or (not up and code == 0):
            break
        code += 1 if up else -1
        if (error(code) + bias > 0) != up:
            break
    return code


def test_the_duty_walk_steps_towards_the_null_and_stops_past_it():
    # a higher code shortens the high phase by 2.6 ps
    code, read = clock_walk.centred_code(lambda value: 19e-12 - 2.6e-12 * (value - 24))
    assert code == 32 and read[32] < 0 < read[31]
    assert len(read) <= 4


def test_the_detector_error_carries_the_walk_further_in_either_direction():
    code, read = clock_walk.centred_code(lambda value: 19e-12 - 2.6e-12 * (value - 24), detector_error=2e-12)
    assert code == 33 and read[32] > -2e-12 > read[33]
    code, read = clock_walk.centred_code(lambda value: -19e-12 - 2.6e-12 * (value - 24), detector_error=2e-12)
    assert code == 15 and read[16] < 2e-12 < read[15]


def test_the_duty_walk_goes_down_for_a_short_high_phase_and_stops_at_a_rail_or_its_bound():
    code, read = clock_walk.centred_code(lambda value: -1e-12 - 0 * value, start=3)
    assert code == 0
    code, _ = clock_walk.centred_code(lambda value: -5e-12 + 2.6e-12 * (24 - value))
    assert code == 22
    code, _ = clock_walk.centred_code(lambda value: 200e-12 - 2.6e-12 * (value - 24))
    assert code == 24 + clock_walk.CENTRING_STEPS
    code, read = clock_walk.centred_code(lambda value: -1e-12 - 0 * value, start=0)
    assert code == 0 and list(read) == [0]


def test_the_stop_matches_a_walk_one_code_at_a_time_whatever_the_slope():
    rng = np.random.default_rng(3)
    for _ in range(200):
        slopes = rng.uniform(0.5e-12, 8e-12, 64)
        offset = rng.uniform(-40e-12, 40e-12)
        levels = offset - np.concatenate([[0.0], np.cumsum(slopes[1:])]) + np.cumsum(slopes)[24] - slopes[0]
        error = lambda value: float(levels[value])
        for detector_error in (0.0, 1e-12):
            expected = linear_walk(error, 24, clock_walk.CENTRING_STEPS, detector_error)
            code, read = clock_walk.centred_code(error, detector_error=detector_error)
            assert code == expected
