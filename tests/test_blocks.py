"""Block measurements for the model: checks, edges, line delays and their composition"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from haglane import blocks
from haglane.model import parameters, synthetic
from haglane.stimulus import CLOCK_PERIOD, EDGE, UI

VDD = 0.7
STEP = 0.25e-12


def clock(period, stop=2e-9, first=100e-12):
    """A clock rising at first and every period after, with linear edges centred on those times."""
    time = np.arange(0, stop, STEP)
    events = np.sort(np.concatenate([first + period * np.arange(int(stop / period)) + offset
                                     for offset in (0.0, period / 2)]))
    return time, trace(time, events, 0.0)


def trace(time, events, first_level, edge=4e-12):
    """A logic waveform that changes at each event time with a linear edge centred on it."""
    volts = np.full(time.size, float(first_level))
    level = float(first_level)
    for moment in events:
        new = VDD - level
        share = np.clip((time - moment) / edge + 0.5, 0, 1)
        volts = np.where(time > moment - edge, level + (new - level) * share, volts)
        level = new
    return volts


# checks

def test_a_clock_at_its_period_passes_and_two_ps_slow_fails():
    time, volts = clock(CLOCK_PERIOD)
    blocks.check_period(blocks.crossings(time, volts, VDD / 2, rising=True), "bench clock")
    time, volts = clock(127e-12)
    with pytest.raises(ValueError, match="127.00 ps"):
        blocks.check_period(blocks.crossings(time, volts, VDD / 2, rising=True), "bench clock")


def test_one_late_edge_fails_the_period_check():
    edges = 100e-12 + CLOCK_PERIOD * np.arange(8)
    edges[5] += 1.5e-12
    with pytest.raises(ValueError, match="bench clock"):
        blocks.check_period(edges, "bench clock")


def test_a_delay_that_drifts_fails_and_a_steady_one_passes():
    blocks.check_stable(60.0e-12, 60.3e-12, "code 5")
    with pytest.raises(ValueError, match="code 5"):
        blocks.check_stable(60.0e-12, 61.0e-12, "code 5")
    with pytest.raises(ValueError, match="code 5"):
        blocks.check_stable(61.0e-12, 60.0e-12, "code 5")
    with pytest.raises(ValueError, match="not finite"):
        blocks.check_stable(60e-12, float("nan"), "code 5")


def test_a_level_still_moving_fails_the_settling_check():
    time = np.arange(0, 3e-9, STEP)
    ripple = 2e-3 * np.sin(2 * np.pi * time / CLOCK_PERIOD)
    blocks.check_settled(time, 0.36 + ripple, 0.5e-9, 2.9e-9, 1e-3, "vbp")
    with pytest.raises(ValueError, match="vbp"):
        blocks.check_settled(time, 0.36 + ripple + 2e-3 * np.exp(-time / 1e-9), 0.5e-9, 2.9e-9, 1e-3, "vbp")


def test_crossing_near_needs_exactly_one_crossing():
    time, volts = clock(CLOCK_PERIOD)
    assert blocks.crossing_near(time, volts, VDD / 2, 600e-12, 40e-12, True) == pytest.approx(600e-12, abs=0.1e-12)
    with pytest.raises(ValueError, match="expected one"):
        blocks.crossing_near(time, volts, VDD / 2, 600e-12, 200e-12, True)
    with pytest.raises(ValueError, match="expected one"):
        blocks.crossing_near(time, volts, VDD / 2, 660e-12, 20e-12, True)


def test_missing_and_garbled_waveform_files_fail(tmp_path):
    bench = blocks.Bench("tt", tmp_path)
    with pytest.raises(ValueError, match="cannot read"):
        bench.wave("line.txt", 2)
    (tmp_path / "line.txt").write_text("0 0.1 0.2\n1e-12 0.1 oops\n")
    with pytest.raises(ValueError, match="not a table"):
        bench.wave("line.txt", 2)
    (tmp_path / "line.txt").write_text("0 0.1 0.2\n1e-12 0.1 0.3\n")
    with pytest.raises(ValueError, match="expected 3"):
        bench.wave("line.txt", 3)


# clock pad and spine

def clock_run(pad_rise, pad_fall, spine_rise, spine_fall, far_latency=690e-12, stop=3e-9, settled=0.0):
    """Clock pad and spine whose edges sit at known times after every even launch.

    The pad's high level is 5 mV higher before settled.
    """
    time = np.arange(0, stop, STEP)
    launches = blocks.launch(2 * np.arange(int(stop / CLOCK_PERIOD) + 2))
    pad = trace(time, np.sort(np.concatenate((launches + pad_rise, launches + pad_fall))), 0.0, edge=20e-12) / VDD
    pad *= np.where(time < settled, 0.195, 0.19)
    spine = trace(time, np.sort(np.concatenate((launches + spine_rise, launches + spine_fall))), 0.0)
    return blocks.clock_edges(time, pad, np.full(time.size, 0.095), spine, far_latency, VDD)


def test_spine_edges_are_placed_on_the_launch_grid():
    found = clock_run(690e-12, 755e-12, 739e-12, 806e-12)
    assert found["edges"]["pad_rise"] == pytest.approx(690e-12, abs=0.2e-12)
    assert found["edges"]["pad_fall"] == pytest.approx(755e-12, abs=0.2e-12)
    assert found["edges"]["spine_rise"] == pytest.approx(739e-12, abs=0.1e-12)
    assert found["edges"]["spine_fall"] == pytest.approx(806e-12, abs=0.1e-12)
    assert found["clock_pad"].size == round(CLOCK_PERIOD / blocks.SAMPLE)


@pytest.mark.parametrize("stop", [2.95e-9, 3.0e-9, 3.05e-9, 3.1e-9])
def test_a_period_whose_spine_edges_run_past_the_record_is_left_out(stop):
    found = clock_run(690e-12, 755e-12, 800e-12, 865e-12, stop=stop)
    assert found["edges"]["spine_rise"] == pytest.approx(800e-12, abs=0.1e-12)
    assert found["edges"]["spine_fall"] == pytest.approx(865e-12, abs=0.1e-12)


def test_the_pad_period_comes_from_the_periods_used_not_the_clocks_first_ones():
    found = clock_run(690e-12, 755e-12, 739e-12, 806e-12, settled=2.17e-9)
    assert found["clock_pad"].max() == pytest.approx(0.19, abs=1e-6)
    assert blocks.crossings(np.arange(found["clock_pad"].size) * blocks.SAMPLE, found["clock_pad"], 0.095,
                            rising=True) == pytest.approx([690e-12 % CLOCK_PERIOD], abs=0.2e-12)


def test_a_pad_level_still_moving_in_the_periods_used_fails():
    with pytest.raises(ValueError, match="high level moves 5.00 mV"):
        clock_run(690e-12, 755e-12, 739e-12, 806e-12, settled=2.795e-9)


def test_too_few_periods_with_their_spine_edges_fail():
    with pytest.raises(ValueError, match="clock periods with their spine edges"):
        clock_run(690e-12, 755e-12, 800e-12, 865e-12, stop=1.5e-9)


def test_a_clock_whose_ones_are_odd_bits_fails():
    with pytest.raises(ValueError, match="not on an even bit"):
        clock_run(690e-12 + UI, 755e-12 + UI, 739e-12 + UI, 806e-12 + UI)


@pytest.mark.parametrize("held", [0.0, VDD])
def test_a_spine_that_holds_still_while_the_clock_pad_swings_loses_the_clock(held):
    time, swing = clock(CLOCK_PERIOD)
    pad = 0.08 + 0.032 * swing / VDD
    clock_vref = np.full(time.size, 0.0906)
    with pytest.raises(blocks.ClockLost, match="swings 32.0 mV about 96.0 mV") as lost:
        blocks.check_received(time, pad, clock_vref, np.full(time.size, held), VDD)
    assert lost.value.clock_vref == pytest.approx(0.0906)
    _, spine = clock(CLOCK_PERIOD, first=140e-12)
    blocks.check_received(time, pad, clock_vref, spine, VDD)


def test_a_clock_pad_that_stops_or_runs_slow_fails_without_losing_the_clock():
    time, slow = clock(CLOCK_PERIOD + 2e-12)
    for pad in (np.full(time.size, 0.1), 0.19 * slow / VDD):
        with pytest.raises(ValueError, match="clock pad about its middle") as failed:
            blocks.check_received(time, pad, np.full(time.size, 0.095), np.zeros(time.size), VDD)
        assert not isinstance(failed.value, blocks.ClockLost)


def test_the_pulse_decks_clock_vref_code_is_the_registers_reset_value():
    registers = (blocks.ROOT / "rtl" / "haglane_registers.sv").read_text()
    assert int(re.search(r"clock_vref\s*<=\s*6'd(\d+);", registers).group(1)) == blocks.CLOCK_VREF_CODE


def test_a_lost_clock_prints_a_closed_eye_and_any_other_failure_stops_the_bench(monkeypatch, tmp_path, capsys):
    from haglane import bench, segments

    def lose(_, details):
        details["segments"] = segments.Choice(6, segments.Resistance(51.2, 49.8), {})
        raise blocks.ClockLost(0.0322, 0.0966, 0.0906)

    monkeypatch.setattr(blocks, "measure", lose)
    assert bench.model_bench(None, tmp_path) is None
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"segments": "6", "driver_up_ohm": "51.2", "driver_down_ohm": "49.8",
                       "clock_received": "0", "clock_pad_swing_mv": "32.2", "clock_pad_middle_mv": "96.6",
                       "clock_vref_mv": "90.6", "contour_height_mv": "0", "contour_width_ui": "0"}

    def stop(*_):
        raise ValueError("the victim's pulse is 1.0 mV high")

    monkeypatch.setattr(blocks, "measure", stop)
    with pytest.raises(ValueError, match="pulse is 1.0 mV high"):
        bench.model_bench(None, tmp_path)


def test_the_receiver_pad_source_repeats_the_period_it_is_given():
    offsets = blocks.SAMPLE * np.arange(round(CLOCK_PERIOD / blocks.SAMPLE))
    period = 0.1 + 0.09 * np.tanh(4 * np.sin(2 * np.pi * (offsets - 40e-12) / CLOCK_PERIOD))
    text = blocks.pad_source(period, 2.8e-9)
    series = re.search(r"v\(pad_on\)\*\((.*)\)$", text.splitlines()[-1]).group(1)
    constant = series.split("+", 1)[0]
    terms = re.findall(r"([-0-9.e]+)\*cos\(([-0-9.e+]+)\*time\+([-0-9.e]+)\)", series)
    time = np.arange(0, 3 * CLOCK_PERIOD, 0.1e-12)
    volts = float(constant) + sum(float(a) * np.cos(float(w) * time + float(phase)) for a, w, phase in terms)
    expected = np.interp(time, offsets, period, period=CLOCK_PERIOD)
    assert np.abs(volts - expected).max() < 0.5e-3
    for rising in (True, False):
        found = blocks.crossings(time, volts, 0.1, rising)
        wanted = blocks.crossings(time, expected, 0.1, rising)
        assert np.allclose(found, wanted, atol=0.05e-12)

    # switched on at the period's lowest point, the first after the start
    switch = float(re.search(r"pwl\(0 0 ([0-9.]+)p 0", text).group(1)) * 1e-12 + 5e-12
    assert switch >= 2.8e-9 and switch - 2.8e-9 < CLOCK_PERIOD
    assert np.interp(switch % CLOCK_PERIOD, offsets, period) == pytest.approx(period.min(), abs=1e-4)


# clock receiver at each code

def code_run(rise_of, fall_of, creep=0.0, drift_code=None, stop=0.8e-9, held_code=None, held_from=0.0):
    """Pad and per-code spine and clock_vref waves with spine delays rise_of(code) and fall_of(code).

    The spine of held_code makes no edge after held_from.
    """
    time = np.arange(0, stop, STEP)
    launches = 150e-12 + CLOCK_PERIOD * np.arange(int(stop / CLOCK_PERIOD) + 1)
    pad = trace(time, np.sort(np.concatenate((launches, launches + UI))), 0.0, edge=20e-12) / VDD * 0.19
    waves = [pad]
    for code in blocks.CLOCK_VREF_CODES:
        late = np.where(np.arange(launches.size) % 2, 0.6e-12, 0.0) if code == drift_code else np.zeros(launches.size)
        events = np.sort(np.concatenate((launches + rise_of(code) + late, launches + UI + fall_of(code))))
        if code == held_code:
            events = events[:np.searchsorted(events, held_from) // 2 * 2]
        waves.append(trace(time, events, 0.0))
        waves.append(4e-3 * code + creep * time / CLOCK_PERIOD)
    return time, waves


def test_code_edges_read_each_codes_spine_against_the_pad():
    found = blocks.code_edges(*code_run(lambda code: 30e-12 + 1e-12 * code, lambda code: 70e-12 - 1.2e-12 * code), VDD)
    for code in blocks.CLOCK_VREF_CODES:
        assert found[f"rise_{code}"] == pytest.approx(30 + code, abs=0.05)
        assert found[f"fall_{code}"] == pytest.approx(70 - 1.2 * code, abs=0.05)


def test_a_clock_vref_still_stepping_or_an_edge_that_moves_fails_by_code():
    rise, fall = (lambda code: 40e-12), (lambda code: 60e-12)
    blocks.code_edges(*code_run(rise, fall, creep=0.1e-3), VDD)
    with pytest.raises(ValueError, match="clock_vref at code 20"):
        blocks.code_edges(*code_run(rise, fall, creep=2e-3), VDD)
    with pytest.raises(ValueError, match="clock_vref code 28, spine rise"):
        blocks.code_edges(*code_run(rise, fall, drift_code=28), VDD)



def test_the_code_set_brackets_the_reset_code_with_two_codes_each_side():
    codes = np.array(blocks.CLOCK_VREF_CODES)
    assert np.all(np.diff(codes) > 0)
    assert np.sum(codes < blocks.CLOCK_VREF_CODE) >= 2 and np.sum(codes > blocks.CLOCK_VREF_CODE) >= 2
    assert blocks.CLOCK_VREF_CODE in codes


@pytest.mark.parametrize("stop", [0.74e-9, 0.8e-9, 0.86e-9])
def test_a_spine_up_to_a_period_late_is_read_wherever_the_record_ends(stop):
    found = blocks.code_edges(*code_run(lambda code: 105e-12, lambda code: 65e-12, stop=stop), VDD)
    assert found["rise_20"] == pytest.approx(105, abs=0.05)
    assert found["fall_28"] == pytest.approx(65, abs=0.05)


def test_a_spine_that_stops_fails_by_code():
    with pytest.raises(ValueError, match="clock_vref code 22: no spine rise after a pad rise"):
        blocks.code_edges(*code_run(lambda code: 40e-12, lambda code: 60e-12, held_code=22, held_from=0.55e-9), VDD)


def test_the_code_deck_holds_each_code_on_its_own_receiver():
    bench = type("Bench", (), {"vdd": VDD})()
    offsets = blocks.SAMPLE * np.arange(round(CLOCK_PERIOD / blocks.SAMPLE))
    deck = blocks.codes_deck(bench, 0.1 + 0.09 * np.sin(2 * np.pi * offsets / CLOCK_PERIOD))
    for code in blocks.CLOCK_VREF_CODES:
        bits = [float(line.split()[3]) for line in deck.splitlines() if line.startswith(f"Vk{code}_")]
        assert bits == [VDD * ((code >> bit) & 1) for bit in range(6)]
        assert f"Xcode{code} pad " in deck and f" spine{code} cvref{code} vdd 0 receiver_code" in deck
        assert f".ic v(xcode{code}.xreceiver.level_c)={VDD}" in deck


def test_the_code_deck_feeds_its_spine_from_the_receiver_output_the_clock_path_uses():
    path = (blocks.ROOT / "circuits" / "clock_path.inc").read_text()
    receiver = re.search(r"^Xreceiver pad vref vbp (\S+) (\S+) vdd vss clock_receiver$", path, re.M)
    spine = re.search(r"^Xspine (\S+) spine ", path, re.M).group(1)
    used = dict(zip(receiver.groups(), ("rx_out", "rx_outb")))[spine]
    bench = type("Bench", (), {"vdd": VDD})()
    deck = blocks.codes_deck(bench, np.full(round(CLOCK_PERIOD / blocks.SAMPLE), 0.1))
    assert re.search(rf"^Xspine {used} spine ", deck, re.M)
    assert re.search(rf"^Xspine {used} spine ", (blocks.ROOT / "benches" / "clock_receiver.sp").read_text(), re.M)


# pulses

def pulse_run(victim_peak=0.19, neighbour_peak=0.02, latency=680e-12, channel=15e-12, tail=0.0, plan=None,
              run_peak=0.2, run_tail=0.0, details=None):
    """Near and far pads with a victim bit, a victim run and two neighbour bits at known times.

    tail and run_tail add a slow decay of that many volts to the victim's pulse or run, starting
    at its peak or its last bit's. details, a dict if given, receives the run's far-pad waveform.
    """
    plan = plan or blocks.pulse_plan()
    time = np.arange(0, plan["stop"] + 50e-12, STEP)
    launched = blocks.launch(blocks.VICTIM_BIT)

    def bump(centre, width=25e-12):
        return np.exp(-0.5 * ((time - centre) / width) ** 2)

    def step(centre, edge=15e-12):
        return np.clip((time - centre) / edge + 0.5, 0, 1)

    def hump(centre, half=60e-12):
        return np.where(np.abs(time - centre) < half, np.cos(0.5 * np.pi * (time - centre) / half) ** 2, 0.0)

    near_v = 0.25 * (step(launched + latency) - step(launched + latency + UI))
    peak = launched + latency + channel + 35e-12
    far_v = 0.004 + victim_peak * hump(peak) + tail * np.where(time > peak, np.exp(-(time - peak) / 150e-12), 0.0)

    # the run, its bits' humps overlapping into a plateau
    run_launched = blocks.launch(blocks.RUN_BIT)
    near_v += 0.25 * (step(run_launched + latency) - step(run_launched + latency + blocks.RUN_LENGTH * UI))
    last = peak + run_launched - launched + (blocks.RUN_LENGTH - 1) * UI
    run = sum(run_peak * hump(last - bit * UI) for bit in range(blocks.RUN_LENGTH))
    run += run_tail * np.where(time > last, np.exp(-(time - last) / 150e-12), 0.0)
    far_v += run
    if details is not None:
        details.update({"time": time, "run": run})
    near = {}
    for name, derivative in (("a", 1.0), ("b", -1.0)):
        near[name] = 0.2 * (step(plan[name]) - step(plan[name] + UI))
        far_v += derivative * neighbour_peak * (bump(plan[name] + channel, 10e-12)
                                                - bump(plan[name] + channel + UI, 10e-12))
    return blocks.victim_and_neighbours(time, near_v, near["a"], near["b"], far_v, plan)


def test_pulses_are_on_the_victim_time_axis_with_the_low_level_removed():
    found = pulse_run()
    assert found["low"] == pytest.approx(0.004, abs=1e-6)
    assert found["near_latency"] == pytest.approx(680e-12, abs=0.3e-12)
    offsets = found["start"] + blocks.SAMPLE * np.arange(found["records"]["victim"].size)
    victim = found["records"]["victim"]
    assert victim.max() == pytest.approx(0.19, abs=1e-4)
    assert offsets[np.argmax(victim)] == pytest.approx(680e-12 + 15e-12 + 35e-12, abs=0.6e-12)

    # each neighbour at zero arrival offset: its first spike where the victim's bit would arrive
    for name, sign in (("a", 1.0), ("b", -1.0)):
        record = found["records"][name]
        spike = np.argmax(sign * record)
        assert sign * record[spike] == pytest.approx(0.02, abs=1e-4)
        assert offsets[spike] == pytest.approx(680e-12 + 15e-12, abs=0.6e-12)


def test_neighbour_records_are_cut_and_padded_with_zeros_to_the_victims_length():
    found = pulse_run()
    kept = int(round(blocks.NEIGHBOUR_RECORD / blocks.SAMPLE))
    for name in ("a", "b"):
        record = found["records"][name]
        assert record.size == found["records"]["victim"].size
        assert np.all(record[kept:] == 0.0)
        assert np.abs(record[:kept]).max() > 0.01


def test_a_small_victim_pulse_fails():
    with pytest.raises(ValueError, match="mV high"):
        pulse_run(victim_peak=0.02)


def test_a_record_that_cuts_off_a_tail_above_a_thousandth_of_the_peak_fails():
    pulse_run(tail=0.001)
    with pytest.raises(ValueError, match="victim record reaches [0-9.]+ mV in its last UI"):
        pulse_run(tail=0.01)


def test_the_run_is_recorded_from_its_own_launch_on_the_lone_ones_axis():
    details = {}
    found = pulse_run(details=details)
    run = found["records"]["run"]
    assert run.size == round(blocks.RUN_RECORD / blocks.SAMPLE)
    offsets = found["start"] + blocks.SAMPLE * np.arange(run.size)
    expected = np.interp(blocks.launch(blocks.RUN_BIT) + offsets, details["time"], details["run"])
    assert np.allclose(run, expected, rtol=0, atol=1e-9)
    assert offsets[np.argmax(run)] == pytest.approx(680e-12 + 15e-12 + 35e-12, abs=0.6e-12)


@pytest.mark.parametrize("run_peak", [0.19, 0.4])
def test_the_lone_one_is_read_before_the_run_whatever_its_height(run_peak):
    found = pulse_run(run_peak=run_peak)
    assert found["records"]["victim"].max() == pytest.approx(0.19, abs=1e-4)
    assert found["near_latency"] == pytest.approx(680e-12, abs=0.3e-12)
    assert np.array_equal(found["records"]["victim"], pulse_run()["records"]["victim"])


def test_a_run_that_stays_below_the_lone_one_fails():
    with pytest.raises(ValueError, match="the run of 3 ones reaches [0-9.]+ mV, below the lone one's 190.0 mV"):
        pulse_run(run_peak=0.1)


def test_a_run_record_that_cuts_off_its_tail_fails():
    pulse_run(run_tail=0.001)
    with pytest.raises(ValueError, match="run record reaches [0-9.]+ mV in its last UI"):
        pulse_run(run_tail=0.01)


def test_records_that_overlap_fail_by_name():
    plan = blocks.pulse_plan()
    with pytest.raises(ValueError, match="the b record starts (299|300) ps before the previous record ends"):
        pulse_run(plan={**plan, "b": plan["a"] + blocks.NEIGHBOUR_RECORD - 300e-12})


def test_the_plan_ends_each_neighbour_record_before_the_next_begins():
    plan = blocks.pulse_plan()
    assert plan["b"] - plan["a"] == pytest.approx(blocks.NEIGHBOUR_RECORD)
    launched = blocks.launch(blocks.VICTIM_BIT)
    assert plan["b"] + blocks.NEIGHBOUR_RECORD - blocks.NEAR_LATENCY_LEAST == pytest.approx(launched)
    assert plan["a"] > blocks.RECORD_ADVANCE
    assert plan["stop"] > launched + blocks.NEAR_LATENCY_LEAST + blocks.RECORD

    # the run's record starts after the lone one's ends and leaves half a UI before the stop
    assert blocks.launch(blocks.RUN_BIT) - launched >= blocks.RECORD
    run_end = blocks.launch(blocks.RUN_BIT) + blocks.NEAR_LATENCY_LEAST + blocks.RUN_RECORD
    assert plan["stop"] - run_end == pytest.approx(UI / 2, abs=1e-12)


def bench_clock_volts(text, time):
    """Evaluate the bench clock's B source at the given times."""
    expression = text.split("V=", 1)[1].split("\n", 1)[0]
    held, running = re.match(r"time<([-0-9.e+]+) \? ([0-9.]+) : (.*)$", expression).group(1, 2), None
    running = expression.split(" : ", 1)[1].replace("tanh", "np.tanh").replace("sin", "np.sin")
    return np.where(time < float(held[0]), float(held[1]), eval(running, {"np": np, "time": time}))


@pytest.mark.parametrize("inverted", [False, True])
def test_the_bench_clock_holds_then_swings_at_its_period_from_its_start(inverted):
    time = np.arange(0, 1e-9, STEP)
    volts = bench_clock_volts(blocks.bench_clock("ck8", 200e-12, VDD, inverted), time)
    assert volts[time < 100e-12] == pytest.approx(VDD if inverted else 0.0, abs=1e-3)
    first = blocks.crossings(time, volts, VDD / 2, rising=not inverted)
    assert first[0] == pytest.approx(200e-12, abs=0.05e-12)
    blocks.check_period(first, "bench clock", tolerance=0.05e-12)
    assert np.abs(np.diff(volts)).max() < VDD * STEP / 5e-12


def test_a_settled_serializer_holds_even_and_odd_bits_in_its_latches():
    lines = blocks.settled_serializer("xtxc.xser", 1, 0, VDD).splitlines()
    levels = dict(re.findall(r"v\(xtxc\.xser\.(\w+)\)=([0-9.]+)", "\n".join(lines)))
    assert all(line.startswith(".ic ") for line in lines)
    for node in ("h0", "h4", "l6", "r26", "re"):
        assert (float(levels[node]), float(levels[node + "b"])) == (VDD, 0.0)
    for node in ("h1", "h7", "l5", "r37", "no", "ro"):
        assert (float(levels[node]), float(levels[node + "b"])) == (0.0, VDD)


# deskew line

ORDER = blocks.LINE_CODES[::-1]


def line_run(delay_of, drift_code=None):
    """Node waveforms of a line whose segments take delay_of(segment, code) when an edge enters them."""
    _, ends, steps = blocks.windows(ORDER)
    stop = ends[-1] + 20e-12
    time = np.arange(0, stop, 1e-12)
    names = ["spine"] + blocks.DELAY_NODES
    events = {name: [] for name in names + ["clk"]}
    for count, entry in enumerate(blocks.LINE_CLOCK_START + 22e-12 + UI * np.arange(int(stop / UI))):
        rising = count % 2 == 0
        events["spine"].append(entry)
        moment = entry
        for segment, (name, _) in enumerate(blocks.chain(rising)[1:]):
            code = ORDER[int(np.searchsorted(steps, moment, side="right"))]
            delay = delay_of(segment, code)
            if code == drift_code and segment == 5 and rising and count % 4 == 0:
                delay += 1e-12
            moment += delay
            events["clk" if name in ("clk", "clkb") else name].append(moment)
    waves = {name: trace(time, events[name], 0.0 if name == "spine" else VDD * (1 - int(name[1:]) % 2))
             for name in names}

    # clk follows the spine's rises and falls, clkb the opposite
    waves["clk"] = trace(time, events["clk"], 0.0)
    waves["clkb"] = trace(time, events["clk"], VDD)
    return time, waves


NODES = {"c0": {1, 2}, "c1": {3, 4, 5, 6}, "c2": set(range(7, 15)),
         **{f"g{group}": set(range(1, 17)) for group in range(7)}}


def linear_delay(segment, code):
    """4 ps a segment plus 0.3 ps for each unit of the code on the segment's nodes."""
    near = {segment - 1, segment}
    units = sum(int(group < code >> 3) for group in range(7)) * len(near & set(range(1, 17)))
    units += sum((code >> bit) & 1 for bit, name in enumerate(("c0", "c1", "c2")) if NODES[name] & near)
    return 4e-12 + 0.3e-12 * units


def test_line_delays_add_up_each_segment_at_every_measured_code():
    time, waves = line_run(linear_delay)
    found = blocks.line_delays(time, waves, VDD, ORDER)
    expected = np.array([sum(linear_delay(segment, code) for segment in range(18)) for code in ORDER])
    assert np.allclose(found["even"], expected, atol=0.05e-12)
    assert np.allclose(found["odd"], expected, atol=0.05e-12)
    assert expected[0] > CLOCK_PERIOD


def swallowed(time, waves, node, before):
    """The waves with the node's first pulse, and any other toggle before that time, taken out."""
    moved = dict(waves)
    edges = np.sort(np.concatenate([blocks.crossings(time, waves[node], VDD / 2, rising) for rising in (True, False)]))
    held = edges[edges < before]
    cut = held[held.size // 2 * 2 - 1] + 5e-12 if held.size >= 2 else 0.0
    moved[node] = np.where(time < cut, waves[node][0], waves[node])
    return moved


@pytest.mark.parametrize("before, fails", [(460e-12, False), (1200e-12, True)])
def test_a_pulse_swallowed_in_the_warm_up_is_left_alone_and_one_in_a_window_fails(before, fails):
    time, waves = line_run(linear_delay)
    waves = swallowed(time, waves, "n12", before)
    if fails:
        with pytest.raises(ValueError, match="to reach n12"):
            blocks.line_delays(time, waves, VDD, ORDER)
    else:
        found = blocks.line_delays(time, waves, VDD, ORDER)
        expected = np.array([sum(linear_delay(segment, code) for segment in range(18)) for code in ORDER])
        assert np.allclose(found["even"], expected, atol=0.05e-12)
        with pytest.raises(ValueError, match="to reach n12"):
            blocks.segments(time, waves, True, VDD)


def test_a_code_whose_delay_drifts_between_edges_fails_by_name():
    time, waves = line_run(linear_delay, drift_code=40)
    with pytest.raises(ValueError, match="code 40, even path"):
        blocks.line_delays(time, waves, VDD, ORDER)


def test_a_segment_too_slow_for_its_window_fails_by_code():
    time, waves = line_run(lambda segment, code: 4e-12 + 0.4e-12 * code)
    with pytest.raises(ValueError, match="code 63: 1 (even|odd)-path edges crossed segment [0-9]+ while"):
        blocks.line_delays(time, waves, VDD, ORDER)


def test_the_even_path_ends_on_clk_and_the_odd_on_clkb():
    assert blocks.chain(True)[-1] == ("clk", True)
    assert blocks.chain(False)[-1] == ("clkb", True)
    assert blocks.chain(True)[1] == ("n0", False)
    assert blocks.chain(False)[17] == ("n16", True)


def test_windows_leave_each_step_its_settling_time_and_close_before_the_next():
    starts, ends, steps = blocks.windows(ORDER)
    length = 2 * CLOCK_PERIOD + blocks.SEGMENT_HOLD
    assert np.all(ends - starts > length)
    assert starts[0] >= blocks.LINE_CLOCK_START + blocks.LINE_WARM + blocks.LINE_DELAY_FIRST + 63 * blocks.LINE_DELAY_PER_CODE
    assert np.all(ends[:-1] <= steps - EDGE / 2)
    assert np.allclose(starts[1:] - steps - EDGE / 2, [blocks.settling(code) for code in ORDER[1:]])
    assert blocks.settling(56) > blocks.settling(8)


SAMPLER = """* sampler
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss
Nn_clock clkb clk vss vss nmos_slvt l=20n nfin=6
Np_in_p x_p inp source vdd pmos_slvt l=20n nfin=8
Np_tail source clkb vdd vdd pmos_slvt l=20n nfin=6
Nn_latch q x_p vss vss nmos_slvt l=20n nfin=2
Nn_steer source clk trim vss nmos_slvt l=20n nfin=4
Rreference vdd trim_bias {122k*rscale}
Nn_reference trim_bias trim_bias vss vss nmos_lvt l=200n nfin=2
Nn_inv_t5 t5b t5 vss vss nmos_rvt l=20n nfin=1
Nn_sign bit t5b stack vss nmos_lvt l=20n nfin=2
Nn_bit stack t0 vss vss nmos_lvt l=20n nfin=2
Nn_unit trim trim_bias bit vss nmos_lvt l=200n nfin=2
Cw_trim trim vss {0.15f*wire_scale}
Cw_bit bit vss {0.15f*wire_scale}
Cw_trim_bias trim_bias vss {0.15f*wire_scale}
.ends sampler
"""


def test_the_clock_load_keeps_the_sampler_less_its_trim_bank_and_reference():
    text = blocks.clock_load(SAMPLER)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert text.startswith(".subckt sampler_load inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss\n")
    assert names == ["Nn_clock", "Np_in_p", "Np_tail", "Nn_latch", "Nn_steer", "Cw_trim"]
    assert text.rstrip().endswith(".ends sampler_load")


def test_a_clock_load_of_a_missing_or_clockless_or_continued_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit sampler"):
        blocks.clock_load(SAMPLER.replace("sampler", "latch"))
    with pytest.raises(ValueError, match="no device on its clock clk"):
        blocks.clock_load(SAMPLER.replace(" clkb clk ", " clkb t1 ").replace("source clk trim", "source t2 trim"))
    with pytest.raises(ValueError, match="continues a line"):
        blocks.clock_load(SAMPLER.replace("nfin=6\nNp_in_p", "\n+ nfin=6\nNp_in_p"))


def test_the_line_sources_step_each_control_bit_at_its_own_codes(tmp_path):
    (tmp_path / "cells.spice").write_text(SAMPLER)
    bench = type("Bench", (), {"vdd": VDD, "netlist": tmp_path / "cells.spice"})()
    text = blocks.line_sources(bench, ORDER)
    assert text.startswith(".subckt sampler_load ")
    _, _, steps = blocks.windows(ORDER)
    corners = {line.split()[0][1:]: line for line in text.splitlines() if line.startswith("Vd")}
    assert set(corners) == {f"dc{bit}" for bit in range(3)} | {f"dg{group}" for group in range(7)}

    # c0 falls at the first step (63 to 56), g6 at the second (56 to 48) and g0 at the last (8 to 0)
    for name, step in (("dc0", steps[0]), ("dg6", steps[1]), ("dg0", steps[-1])):
        points = corners[name].split("PWL(")[1].rstrip(")").split()
        moments = [float(token[:-1]) * 1e-12 for token in points[0::2]]
        levels = [float(token) for token in points[1::2]]
        assert moments[1:] == pytest.approx([step - EDGE / 2, step + EDGE / 2], abs=1e-15)
        assert levels == [VDD, VDD, 0.0]


def test_every_code_is_linear_between_the_measured_codes():
    codes = blocks.LINE_CODES
    values = 60e-12 + 2e-12 * np.asarray(codes) + 0.5e-12 * (np.asarray(codes) % 16 == 8)
    found = blocks.every_code(codes, values)
    assert found.size == 64
    assert np.allclose(found[list(codes)], values)
    assert found[4] == pytest.approx(0.5 * (values[0] + values[1]))
    assert found[60] == pytest.approx(values[-2] + (values[-1] - values[-2]) * 4 / 7)
    with pytest.raises(ValueError, match="do not rise from 0 to 63"):
        blocks.every_code(codes[:-1], values[:-1])
    with pytest.raises(ValueError, match="do not rise from 0 to 63"):
        blocks.every_code(codes[::-1], values[::-1])


# composition

@pytest.mark.parametrize("order", [1, -1])
def test_sampling_instants_keep_even_and_odd_apart(order):
    edges = {"spine_rise": 740e-12, "spine_fall": 806e-12}
    even_line, odd_line = 100e-12 + 2e-12 * np.arange(64), 103e-12 + 2.1e-12 * np.arange(64)
    delays = {"even": -2e-12, "odd": 3e-12}
    if order < 0:
        edges = {"spine_rise": 806e-12, "spine_fall": 740e-12}
        even_line, odd_line = odd_line, even_line
        delays = {"even": 3e-12, "odd": -2e-12}
    even, odd = blocks.sampling_instants(edges, {"even": even_line, "odd": odd_line}, delays)
    assert even[10] == pytest.approx(edges["spine_rise"] + even_line[10] - delays["even"], abs=1e-16)
    assert odd[10] == pytest.approx(edges["spine_fall"] + odd_line[10] - delays["odd"], abs=1e-16)
    assert (odd[0] - even[0]) * order == pytest.approx(66e-12 + 3e-12 - 5e-12, abs=1e-16)


def test_the_model_reads_a_record_that_names_its_measured_codes():
    record = synthetic.parameter_set()
    plain = parameters.check(record)
    record["sampling"]["measured_codes"] = list(blocks.LINE_CODES)
    named = parameters.check(record)
    assert np.array_equal(named.sampling.even, plain.sampling.even)
    assert np.array_equal(named.sampling.odd, plain.sampling.odd)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_committed_parameter_files_load_and_say_how_they_were_made(corner):
    path = Path(__file__).parent / "cases" / f"model_{corner}.json"
    record = json.loads(path.read_text())
    assert record["generated_by"].startswith(f"python3 -m haglane.blocks --corner {corner} ")
    assert "generated file" in record["generated_by"]
    assert record["corner"] == corner
    assert record["sampling"]["measured_codes"] == list(blocks.LINE_CODES)
    assert record["clock_receiver"]["codes"] == list(blocks.CLOCK_VREF_CODES)
    loaded = parameters.load(path)
    assert np.all(np.diff(loaded.vref_levels) > 0)


# how decks start

def recorded_runs(monkeypatch, failures):
    """Replace spice.run with one that records each deck and raises the given errors in turn."""
    from haglane import spice

    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) <= len(failures):
            raise spice.SimulationError(failures[len(decks) - 1])
        return "done"

    monkeypatch.setattr(spice, "run", run)
    return decks


def stand_in(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("")
    return blocks.Bench("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", source_stepping=True)


def test_a_deck_starts_with_source_stepping_and_falls_back_when_it_loses_the_operating_point(monkeypatch, tmp_path):
    lost = "pulse: ['Error: Transient op failed, timestep too small']"
    decks = recorded_runs(monkeypatch, [lost, lost])
    body = "* title\n.option rshunt=1e9 klu\nV1 a 0 1\n.end\n"
    assert stand_in(tmp_path).simulate("pulse", "pulse", "", body=body) == "done"
    assert len(decks) == 3
    assert decks[0].splitlines()[1] == blocks.SOURCE_STEPPING.strip()
    assert blocks.SOURCE_STEPPING not in decks[1] and ".option rshunt=1e9 klu" in decks[1]
    assert blocks.SOURCE_STEPPING not in decks[2] and "klu" not in decks[2]


def test_any_other_failure_is_not_run_again(monkeypatch, tmp_path):
    from haglane import spice

    decks = recorded_runs(monkeypatch, ["line: ['Error: no such vector v(clk)']"])
    with pytest.raises(spice.SimulationError, match="no such vector"):
        stand_in(tmp_path).simulate("line", "line", "", body="* title\n.option rshunt=1e9 klu\n.end\n")
    assert len(decks) == 1


def test_a_deck_with_node_sets_keeps_the_default_start(monkeypatch, tmp_path):
    decks = recorded_runs(monkeypatch, [])
    stand_in(tmp_path).simulate("lane", "lane", ".nodeset v(a)=0.3\n", body="* title\n.include stimulus.spice\n.end\n")
    assert len(decks) == 1 and blocks.SOURCE_STEPPING not in decks[0]


def test_a_deck_that_picks_its_own_start_keeps_it(monkeypatch, tmp_path):
    decks = recorded_runs(monkeypatch, [])
    stand_in(tmp_path).simulate("ladder", "ladder", "", body="* title\n.option rshunt=1e9 noopiter\n.end\n")
    assert len(decks) == 1 and blocks.SOURCE_STEPPING not in decks[0]


def test_a_bench_keeps_the_default_start_unless_it_asks_for_source_stepping(monkeypatch, tmp_path):
    decks = recorded_runs(monkeypatch, [])
    bench = stand_in(tmp_path)
    bench.source_stepping = False
    bench.simulate("deskew", "deskew", "", body="* title\n.end\n")
    bench.simulate("pulse", "pulse", "", body="* title\n.end\n", source_stepping=True)
    assert blocks.SOURCE_STEPPING not in decks[0] and blocks.SOURCE_STEPPING in decks[1]
    assert blocks.Bench.adopt(bench).source_stepping is False


# start fallbacks

def test_a_deck_that_skips_gmin_stepping_gets_it_back_last(tmp_path, monkeypatch):
    bench = blocks.Bench("tt", tmp_path)
    decks = []

    def lose_the_point(deck, folder, name):
        decks.append(deck)
        if len(decks) < 3:
            raise blocks.spice.SimulationError("doAnalyses: OP:  Timestep too small; trouble with node \"ck8\"")
        return "done"

    monkeypatch.setattr(blocks.spice, "run", lose_the_point)
    text = "* deck\n.option rshunt=1e9 klu\n.option gminsteps=0\n.tran 1p 1n\n"
    assert bench.run_with_fallbacks(text, "patterns", own_start=True) == "done"
    assert decks[0] == text
    assert ".option rshunt=1e9\n" in decks[1] and "gminsteps=0" in decks[1]
    assert "gminsteps" not in decks[2] and ".option rshunt=1e9 klu\n" in decks[2]


@pytest.mark.parametrize("text, error", [
    ("* deck\n.option gminsteps=0\n.tran 1p 1n\n", "Unable to open input file"),
    ("* deck\n.tran 1p 1n\n", "Error: The operating point could not be simulated successfully."),
], ids=["another fault", "gmin stepping already on"])
def test_no_gmin_attempt_after_another_fault_or_on_a_deck_with_gmin_stepping(tmp_path, monkeypatch, text, error):
    bench = blocks.Bench("tt", tmp_path)
    decks = []

    def fail(deck, folder, name):
        decks.append(deck)
        raise blocks.spice.SimulationError(error)

    monkeypatch.setattr(blocks.spice, "run", fail)
    with pytest.raises(blocks.spice.SimulationError):
        bench.run_with_fallbacks(text, "patterns", own_start=True)
    assert len(decks) == 1
