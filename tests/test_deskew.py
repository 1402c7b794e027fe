"""Deskew bench: plan, code reads, figures, divider phase and runts"""

import re

import numpy as np
import pytest

from haglane import blocks, deskew
from haglane.stimulus import CLOCK_PERIOD, EDGE, UI

VDD = 0.7
STEP = 0.25e-12
BASE = 3.3e-12
UNIT = 0.6e-12
CLOCK_TO_Q = 15e-12
NODES = {"c0": {1, 2}, "c1": {3, 4, 5, 6}, "c2": set(range(7, 15)), **{f"g{group}": set(range(1, 17)) for group in range(7)}}


def units(segment, code):
    """Unit loads that slow a segment: the cells on its two nodes at this code."""
    near = {segment - 1, segment}
    on = deskew.bits(code)
    return sum(len(NODES[name] & near) for name, level in on.items() if level)


def linear_delay(segment, code):
    return BASE + UNIT * units(segment, code)


def expected_delay(code):
    """The line delay of linear_delay: 18 segments of BASE and 2.4 ps a code."""
    return sum(linear_delay(segment, code) for segment in range(18))


def trace(time, events, first_level, edge=4e-12):
    """A logic waveform that toggles at each event with a linear edge centred on it."""
    events = np.sort(np.asarray(events, dtype=float))
    levels = first_level + (VDD - 2 * first_level) * (np.arange(events.size + 1) % 2)
    corners = np.concatenate([[time[0]], np.ravel(np.column_stack([events - edge / 2, events + edge / 2])), [time[-1]]])
    values = np.concatenate([[levels[0]], np.ravel(np.column_stack([levels[:-1], levels[1:]])), [levels[-1]]])
    return np.interp(time, corners, values)


def line_run(code_at, stop, delay_of=linear_delay, drop=None, extra=None, shift=None, disturb=None, duty=0.0):
    """Waveforms of a line whose segments take delay_of(segment, code) at the code an edge enters them under.

    code_at(moment) gives the code. drop, a time, removes the even divider's first toggle after
    it, and extra, a time, adds a toggle pair there. shift, a pair (moment, delay), adds the
    delay to every edge that enters the line after the moment. disturb(entry) gives an extra
    delay for the edge that enters at that time. duty moves every falling spine edge, so the
    spine's high phase is UI + duty.
    """
    time = np.arange(0, stop, STEP)
    names = ["spine"] + blocks.DELAY_NODES
    events = {name: [] for name in names + ["clk", "div_even", "div_odd"]}
    entry = deskew.CLOCK_START + 30e-12
    count = 0
    while entry < stop:
        rising = count % 2 == 0
        spine = entry + (0.0 if rising else duty)
        events["spine"].append(spine)
        moment = spine + (shift[1] if shift and spine > shift[0] else 0.0)
        moment += disturb(spine) if disturb else 0.0
        for segment, (name, _) in enumerate(blocks.chain(rising)[1:]):
            moment += delay_of(segment, code_at(moment))
            events["clk" if name in ("clk", "clkb") else name].append(moment)
        events["div_even" if rising else "div_odd"].append(moment + CLOCK_TO_Q)
        entry += UI
        count += 1
    if drop is not None:
        toggles = events["div_even"]
        toggles.remove(min(toggle for toggle in toggles if toggle > drop))
    if extra is not None:
        events["div_even"] += [extra, extra + 10e-12]
    waves = {name: trace(time, [e for e in events[name] if e < stop], 0.0 if name == "spine" else VDD * (1 - int(name[1:]) % 2))
             for name in names}
    clk = [e for e in events["clk"] if e < stop]
    waves["clk"] = trace(time, clk, 0.0)
    waves["clkb"] = trace(time, clk, VDD)
    for name in ("div_even", "div_odd"):
        waves[name] = trace(time, [e for e in events[name] if e < stop], 0.0)
    return time, waves


def held_code(holds):
    """The code each hold sets, taken as set at its first control edge."""
    steps = np.array([hold["step"] for hold in holds])
    codes = [hold["code"] for hold in holds]
    return lambda moment: codes[max(0, int(np.searchsorted(steps, moment, side="right")) - 1)]


# plan

def test_codes_move_one_step_at_a_time_and_every_code_is_read_once():
    holds, _ = deskew.plan("tt")
    codes = [hold["code"] for hold in holds]
    assert codes[0] == 0
    assert np.all(np.abs(np.diff(codes)) == 1)
    read = sorted(hold["code"] for hold in holds if hold["read"])
    assert read == list(range(deskew.CODES))
    assert np.all(np.diff([hold["step"] for hold in holds]) > 0)


def test_the_lowest_boundary_is_crossed_both_ways_in_both_orders_and_the_others_alternate():
    holds, _ = deskew.plan("ss")
    crossings = {}
    for old, new in zip(holds[:-1], holds[1:]):
        pair = (min(old["code"], new["code"]), max(old["code"], new["code"]))
        if pair[1] % deskew.GROUP == 0:
            direction = "up" if new["code"] > old["code"] else "down"
            crossings.setdefault(pair[1], set()).add((direction, new["order"]))
            assert new["late"] - new["step"] == pytest.approx(deskew.SKEW)
        else:
            assert new["order"] is None and new["late"] == new["step"]
    assert crossings[8] == {("up", "c_first"), ("up", "g_first"), ("down", "c_first"), ("down", "g_first")}
    for boundary in (16, 32, 48):
        assert crossings[boundary] == {("up", "g_first")}
    for boundary in (24, 40, 56):
        assert crossings[boundary] == {("up", "c_first")}


def test_a_c_first_step_moves_the_c_bits_a_skew_before_the_g_bits():
    holds, _ = deskew.plan("tt")
    text = deskew.control_sources(holds, VDD)
    step = next(hold for hold in holds if hold["code"] == 24 and hold["read"])
    changes = {}
    for name in ("c0", "c2", "g2"):
        shape = re.search(rf"^Vctl_{name} \S+ 0 PWL\((.*)\)$", text, re.M).group(1).split()
        moments = np.array([float(value[:-1]) * 1e-12 for value in shape[0::2]])
        middles = 0.5 * (moments[1::2] + moments[2::2])
        changes[name] = middles[np.abs(middles - step["step"] - deskew.SKEW / 2) < deskew.SKEW]
    assert changes["c0"] == pytest.approx([step["step"]], abs=1e-15)
    assert changes["c2"] == pytest.approx([step["step"]], abs=1e-15)
    assert changes["g2"] == pytest.approx([step["step"] + deskew.SKEW], abs=1e-15)


def test_doubled_wires_and_an_unknown_process_plan_longer_holds():
    _, typical = deskew.plan("tt")
    _, doubled = deskew.plan("tt", wire_scale=2.0)
    _, slow = deskew.plan("ss")
    _, unknown = deskew.plan("sf")
    assert typical < doubled
    assert slow < unknown
    earliest, latest, delay = deskew.estimate("sf")
    assert earliest < deskew.ESTIMATES["ff"][0] and latest > deskew.ESTIMATES["ss"][0]
    assert delay(63) > deskew.estimate("ss")[2](63)


def test_changed_nodes_follow_the_bits_that_move():
    assert deskew.changed_nodes(62, 63) == [1, 2]
    assert deskew.changed_nodes(1, 2) == list(range(1, 7))
    assert deskew.changed_nodes(3, 4) == list(range(1, 15))
    assert deskew.changed_nodes(8, 7) == list(range(1, 17))
    assert deskew.reach_point(62, 63) == 4


# reads

def test_every_code_reads_its_own_delay_on_both_paths():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop)
    table = deskew.crossing_table(time, waves, VDD)
    delays, repeats = deskew.held_delays(table, holds, time[-1])
    expected = np.array([expected_delay(code) for code in range(deskew.CODES)])
    assert expected[63] - expected[0] == pytest.approx(63 * 2.4e-12)
    for side in ("even", "odd"):
        assert np.allclose(delays[side], expected, atol=0.02e-12)
    assert set(repeats) == {0, 63}


def test_a_read_edge_still_upstream_of_the_next_step_fails_by_code():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop, delay_of=lambda segment, code: linear_delay(segment, code) + 3e-12)
    table = deskew.crossing_table(time, waves, VDD)
    with pytest.raises(ValueError, match=r"code \d+: the (even|odd) edge reaches \S+ at .* after the next step"):
        deskew.held_delays(table, holds, time[-1])


def first_read(hold):
    """Entry of a hold's first read edge in line_run: SKIPPED edges after the first to enter once it settles."""
    first = deskew.CLOCK_START + 30e-12
    return first + UI * (np.floor((hold["late"] + deskew.SETTLE - first) / UI) + 1 + deskew.SKIPPED)


def after_steps(holds, offset, delay=1e-12):
    """Extra delay for every edge that enters after a read hold's step and before its first read edge plus offset."""
    windows = [(hold["step"], first_read(hold) + offset) for hold in holds if hold["read"]]
    return lambda entry: delay if any(begin <= entry < end for begin, end in windows) else 0.0


def test_edges_disturbed_before_the_read_edges_leave_every_read_alone():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop, disturb=after_steps(holds, -UI / 2))
    table = deskew.crossing_table(time, waves, VDD)
    delays, _ = deskew.held_delays(table, holds, time[-1])
    expected = np.array([expected_delay(code) for code in range(deskew.CODES)])
    for side in ("even", "odd"):
        assert np.allclose(delays[side], expected, atol=0.02e-12)


def test_a_disturbed_first_read_edge_fails_the_held_check():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop, disturb=after_steps(holds, UI / 2))
    table = deskew.crossing_table(time, waves, VDD)
    with pytest.raises(ValueError, match=r"code 0 held, (even|odd) path: delay moved -1.00 ps"):
        deskew.held_delays(table, holds, time[-1])


def test_a_last_code_that_drifts_a_period_on_fails():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop, shift=(holds[-1]["reads"][1] + UI / 2, 0.3e-12))
    table = deskew.crossing_table(time, waves, VDD)
    with pytest.raises(ValueError, match="code 63 held, (even|odd) path: delay moved 0.30 ps"):
        deskew.held_delays(table, holds, time[-1])


def test_a_last_code_that_drifts_within_tolerance_passes():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop, shift=(holds[-1]["reads"][1] + UI / 2, 0.2e-12))
    table = deskew.crossing_table(time, waves, VDD)
    _, repeats = deskew.held_delays(table, holds, time[-1])
    assert repeats[63]["even"] == pytest.approx(0.2e-12, abs=0.02e-12)


def test_a_run_that_ends_early_fails():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop - 1.5e-9)
    table = deskew.crossing_table(time, waves, VDD)
    with pytest.raises(ValueError, match="run ends|never leaves|never read"):
        deskew.held_delays(table, holds, time[-1])


def test_a_spine_with_a_short_high_phase_reads_every_code():
    holds, stop = deskew.plan("tt")
    time, waves = line_run(held_code(holds), stop, duty=-2.9e-12)
    table = deskew.crossing_table(time, waves, VDD)
    delays, _ = deskew.held_delays(table, holds, time[-1])
    expected = np.array([expected_delay(code) for code in range(deskew.CODES)])
    for side in ("even", "odd"):
        assert np.allclose(delays[side], expected, atol=0.02e-12)


def spine_read(duty=0.0):
    """Spine edges of a line held at code 20, and the index of the first edge after 1 ns."""
    time, waves = line_run(lambda moment: 20, 3e-9, duty=duty)
    table = deskew.crossing_table(time, waves, VDD)
    moments, rising = deskew.spine_edges(table)
    return table, moments, rising, int(np.searchsorted(moments, 1e-9))


@pytest.mark.parametrize("lost", [1, 2, 3])
def test_a_pulse_lost_at_the_spine_fails_the_read(lost):
    table, moments, rising, start = spine_read(duty=-2.9e-12)
    kept = np.ones(moments.size, bool)
    kept[start + lost:start + lost + 2] = False
    with pytest.raises(ValueError, match=r"code 20: (rising|falling) spine edges at .* are not a period apart"):
        deskew.read_code(table, (moments[kept], rising[kept]), 1e-9, 3e-9, len(deskew.POINTS), "code 20")


@pytest.mark.parametrize("after", [0, 1, 2])
def test_a_runt_pulse_at_the_spine_fails_the_read(after):
    table, moments, rising, start = spine_read()
    runt = moments[start + after] + np.array([10e-12, 15e-12])
    moments = np.insert(moments, start + after + 1, runt)
    rising = np.insert(rising, start + after + 1, [not rising[start + after], rising[start + after]])
    with pytest.raises(ValueError, match="not a period apart"):
        deskew.read_code(table, (moments, rising), 1e-9, 3e-9, len(deskew.POINTS), "code 20")


def test_a_read_edge_off_the_period_by_more_than_the_tolerance_fails():
    table, moments, rising, start = spine_read()
    moments = moments.copy()
    moments[start + deskew.SKIPPED + 1] += 1.5e-12
    with pytest.raises(ValueError, match="not a period apart"):
        deskew.read_code(table, (moments, rising), 1e-9, 3e-9, len(deskew.POINTS), "code 20")


@pytest.mark.parametrize("duty", [-2.9e-12, 4e-12])
def test_the_spine_duty_cycle_error_is_its_high_time_less_a_ui(duty):
    _, moments, rising, _ = spine_read(duty=duty)
    assert deskew.spine_duty_error((moments, rising), 200e-12) == pytest.approx(duty, abs=0.02e-12)


def test_a_spine_without_whole_high_phases_has_no_duty_cycle():
    _, moments, rising, _ = spine_read()
    with pytest.raises(ValueError, match="too few"):
        deskew.spine_duty_error((moments, rising), moments[-2])


# figures

def ramp(step=2.5e-12, first=60e-12):
    return first + step * np.arange(deskew.CODES)


def test_figures_of_a_linear_line():
    worst, sides = deskew.line_figures({"even": ramp(), "odd": ramp(2.6e-12, 62e-12)})
    assert sides["even"]["step_max_ps"] == pytest.approx(2.5)
    assert sides["even"]["range_early_ps"] == pytest.approx(32 * 2.5)
    assert sides["even"]["range_late_ps"] == pytest.approx(31 * 2.5)
    assert worst["step_max_ps"] == pytest.approx(2.6)
    assert worst["range_late_ps"] == pytest.approx(31 * 2.5)
    assert worst["reversals"] == 0


def test_a_falling_line_has_negative_ranges_and_every_code_reversed():
    falling = ramp(-2.5e-12, 300e-12)
    worst, _ = deskew.line_figures({"even": falling, "odd": falling})
    assert worst["range_early_ps"] == pytest.approx(-80)
    assert worst["reversals"] == 63


@pytest.mark.parametrize("larger", ["even", "odd"])
def test_the_worst_path_is_taken_whichever_it_is(larger):
    wide = ramp()
    wide[40] += 1.5e-12
    narrow = ramp(2.0e-12)
    worst, _ = deskew.line_figures({larger: wide, ("odd" if larger == "even" else "even"): narrow})
    assert worst["step_max_ps"] == pytest.approx(4.0)
    assert worst["range_early_ps"] == pytest.approx(64)
    assert worst["range_late_ps"] == pytest.approx(62)


def test_reversals_count_codes_once_across_both_paths():
    even, odd = ramp(), ramp()
    even[20] -= 3e-12
    odd[20] -= 3e-12
    odd[45] -= 3e-12
    worst, sides = deskew.line_figures({"even": even, "odd": odd})
    assert sides["even"]["reversals"] == 1
    assert sides["odd"]["reversals"] == 2
    assert worst["reversals"] == 2


@pytest.mark.parametrize("delays", [{"even": ramp()[:63], "odd": ramp()},
                                    {"even": np.where(np.arange(64) == 9, np.nan, ramp()), "odd": ramp()},
                                    {"even": ramp()}])
def test_a_missing_or_garbled_code_fails(delays):
    with pytest.raises((ValueError, KeyError)):
        deskew.line_figures(delays)


# clock checks

def test_the_dividers_follow_every_clock_edge():
    time, waves = line_run(lambda moment: 20, 3e-9)
    table = deskew.crossing_table(time, waves, VDD)
    for rising in (True, False):
        latency = deskew.divider_phase(table, rising, time[-1])
        assert np.allclose(latency, CLOCK_TO_Q, atol=0.05e-12)
        assert latency.size >= 20


def test_a_dropped_divider_count_fails_where_it_happened():
    time, waves = line_run(lambda moment: 20, 3e-9, drop=1.5e-9)
    table = deskew.crossing_table(time, waves, VDD)
    with pytest.raises(ValueError, match=r"div_even (loses its phase at 1[56]\d\d\.\d ps|toggles)"):
        deskew.divider_phase(table, True, time[-1])


def test_an_added_divider_count_fails():
    time, waves = line_run(lambda moment: 20, 3e-9, extra=2.0e-9 + 40e-12)
    table = deskew.crossing_table(time, waves, VDD)
    with pytest.raises(ValueError, match="div_even"):
        deskew.divider_phase(table, True, time[-1])


def clock(widths, first=100e-12, stop=1.5e-9):
    """A clock starting low whose phases take the given widths in turn, then UI each."""
    time = np.arange(0, stop, STEP)
    events = [first]
    for width in list(widths) + [UI] * int(stop / UI):
        events.append(events[-1] + width)
    return time, trace(time, [e for e in events if e < stop - 10e-12], 0.0, edge=6e-12)


def test_the_shortest_phase_of_a_clean_clock_is_half_a_period():
    time, volts = clock([])
    assert deskew.shortest_phase(time, volts, VDD, 50e-12, "clk") == pytest.approx(UI, abs=0.05e-12)


@pytest.mark.parametrize("widths", [[UI, 45e-12, 80e-12], [UI, UI, 45e-12, 80e-12]])
def test_a_shortened_phase_is_measured_high_or_low(widths):
    time, volts = clock(widths)
    assert deskew.shortest_phase(time, volts, VDD, 50e-12, "clk") == pytest.approx(45e-12, abs=0.05e-12)


def test_a_narrow_pulse_is_a_runt():
    time, volts = clock([UI, 20e-12, 105e-12])
    with pytest.raises(ValueError, match="clk: a runt at .* 20.0 ps wide"):
        deskew.shortest_phase(time, volts, VDD, 50e-12, "clk")


def test_a_pulse_short_of_the_rail_is_a_runt():
    time, volts = clock([])
    volts = np.where((time > 340e-12) & (time < 420e-12), np.minimum(volts, 0.5), volts)
    with pytest.raises(ValueError, match="stops short of the high rail"):
        deskew.shortest_phase(time, volts, VDD, 50e-12, "clk")


def test_a_clock_that_never_runs_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError, match="too few"):
        deskew.shortest_phase(time, np.zeros(time.size), VDD, 50e-12, "clkb")
