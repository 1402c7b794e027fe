"""Lane bench helpers: edges, code sweep, trims and bench sources"""

import re
import time

import numpy as np
import pytest

from haglane import lane, spice, stimulus
from haglane.offset import spice_number
from haglane.stimulus import CLOCK_PERIOD, UI, WORD_TIME


def square(delay, period=CLOCK_PERIOD, stop=2e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    return time, 0.7 * (((time - delay) % period) < period / 2)


def near_pads(offsets, bits=64, delay=5e-12, step=0.25e-12):
    """Near pads with tanh-free square edges: the victim's bits, and two neighbours arriving late by offsets."""
    time = np.arange(0, bits * UI, step)
    pattern = stimulus.pin_pattern(0, bits + 2)

    def pad(shift):
        index = np.clip(np.floor((time - delay - shift) / UI).astype(int), 0, bits)
        return 0.2 * pattern[index]

    return time, pad(0.0), pad(offsets[0]), pad(offsets[1])


@pytest.mark.parametrize("offsets", [(17e-12, -23e-12), (-23e-12, 17e-12)])
def test_arrival_offsets_read_each_neighbour_in_both_orders(offsets):
    time, victim, a, b = near_pads(offsets)
    found = lane.arrival_offsets(time, victim, a, b, 4 * UI, 60 * UI)
    assert found == pytest.approx(list(offsets), abs=0.3e-12)


def test_arrival_offsets_fail_on_a_quiet_neighbour():
    time, victim, a, _ = near_pads((5e-12, 5e-12))
    with pytest.raises(ValueError):
        lane.arrival_offsets(time, victim, a, np.zeros_like(time), 4 * UI, 60 * UI)


def test_arrival_offsets_fail_on_a_wandering_neighbour():
    time, victim, a, b = near_pads((5e-12, 5e-12))
    b = np.interp(time, time * 1.01, b)
    with pytest.raises(ValueError):
        lane.arrival_offsets(time, victim, a, b, 4 * UI, 60 * UI)


def test_launch_steps_one_ui_a_bit():
    assert lane.launch(9) - lane.launch(1) == pytest.approx(8 * UI, abs=1e-15)


def test_deskew_code_is_binary_units_and_thermometer_groups():
    text = stimulus.deskew_code(27, 0.7)
    levels = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()}
    assert [levels[f"dc{k}"] for k in range(3)] == [0.7, 0.7, 0.0]
    assert [levels[f"dg{k}"] for k in range(7)] == [0.7, 0.7, 0.7, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        stimulus.deskew_code(64, 0.7)


def test_trim_code_is_sign_and_magnitude():
    text = stimulus.trim_code("te", -5, 0.7)
    levels = [float(line.split()[3]) for line in text.splitlines()]
    assert levels == [0.7, 0, 0.7, 0, 0, 0.7]
    with pytest.raises(ValueError):
        stimulus.trim_code("te", 32, 0.7)


def test_serializer_words_carry_the_bits_in_order():
    bits = np.arange(16) % 3 == 0
    levels = stimulus.word_levels(bits.astype(int), 2, 1.0)
    assert [levels[k][1] for k in range(8)] == [float(bit) for bit in bits[8:16]]
    with pytest.raises(ValueError):
        stimulus.word_levels(bits.astype(int), 3, 1.0)


def test_pins_are_advanced_eleven_bits():
    assert np.array_equal(stimulus.pin_pattern(1, 40), stimulus.pin_pattern(0, 51)[11:])


def test_a_pin_below_zero_is_retarded_eleven_bits():
    assert np.array_equal(stimulus.pin_pattern(-1, 40)[11:], stimulus.pin_pattern(0, 29))


def test_held_sources_keep_their_first_value():
    text = ("Va a_src 0 PWL(0 0.7 250p 0.7 262p 0)\nRa a_src a 100\n"
            "Vck ck_src 0 pulse(0 {vdd} 394p 12p 12p 50.5p 125p)\n.tran 0.5p 1000p 0 4p\n")
    held = stimulus.held(text)
    assert "Va a_src 0 0.7\n" in held
    assert "Vck ck_src 0 0\n" in held
    assert "Ra a_src a 1\n" in held
    assert ".tran" not in held


def test_held_neighbour_keeps_its_50_ohm_source():
    held = stimulus.held(stimulus.neighbour("a", "tpad_a", [1, 0], 1e-9, 0.4))
    assert "Ra tpad_a_src tpad_a 50\n" in held


def test_held_behavioural_sources_take_their_value_at_time_zero():
    held = stimulus.held(stimulus.clocks() + stimulus.neighbour("a", "tpad_a", [1, 0, 1], 1e-9, 0.4))
    assert "time" not in held
    assert "Bck8 ck8_src 0 V=0<" in held
    assert "Ba tpad_a_src 0 V=0.4 " in held


def test_smooth_edges_sit_where_the_levels_change():
    text = stimulus.smooth("n", "node", [0.0, 0.4, 0.4, 0.0], 1e-9, 62.5e-12)
    moments = [float(found) for found in re.findall(r"time-([0-9.e+-]+)\)", text)]
    steps = [float(found) for found in re.findall(r"([+-][0-9.]+)\*\(1\+tanh", text)]
    assert moments == pytest.approx([1.0625e-9, 1.1875e-9])
    assert steps == pytest.approx([0.2, -0.2])
    assert text.endswith("Rn node_src node 100\n")


def test_smooth_edge_has_the_ramp_rise_time():
    tau = stimulus._tau(stimulus.EDGE)
    rise = tau * (np.arctanh(0.8) - np.arctanh(-0.8))
    assert rise == pytest.approx(0.8 * stimulus.EDGE)


def test_held_pulse_takes_its_initial_level_not_its_pulsed_one():
    held = stimulus.held("Vckb ckb_src 0 pulse({vdd} 0 394p 12p 12p 50.5p 125p)\n")
    assert held == "Vckb ckb_src 0 {vdd}\n"


def test_lane_tran_line_has_the_step_cap_and_no_uic():
    bench = type("Bench", (), {"vdd": 0.7, "vddq": 0.4})()
    victim = stimulus.pin_pattern(0, 16)
    text = lane.lane_sources(bench, victim, [], 2e-9)
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran == [f".tran 0.5p 2000p 0 {lane.LANE_STEP * 1e12:g}p"]


def test_static_sources_set_the_reference_receiver_ladder():
    bench = type("Bench", (), {"vdd": 0.7})()
    codes = {"segments": 8, "vref": 22, "clock_vref": 24, "trim_even": 0, "trim_odd": 0}
    levels = {line.split()[1]: float(line.split()[3]) for line in lane.static_sources(bench, codes).splitlines()}
    code = sum(1 << k for k in range(6) if levels[f"rv{k}"] > 0.35)
    assert code == lane.REFERENCE_VREF == 24


@pytest.mark.parametrize("count", [5, 8, 1])
def test_static_sources_enable_the_lowest_segments(count):
    bench = type("Bench", (), {"vdd": 0.7})()
    codes = {"segments": count, "vref": 22, "clock_vref": 24, "trim_even": 0, "trim_odd": 0}
    levels = {line.split()[1]: float(line.split()[3]) for line in lane.static_sources(bench, codes).splitlines()}
    assert [levels[f"en{k}"] for k in range(8)] == [0.7] * count + [0.0] * (8 - count)


@pytest.mark.parametrize("count", [0, 9])
def test_static_sources_fail_on_a_count_outside_the_driver(count):
    bench = type("Bench", (), {"vdd": 0.7})()
    codes = {"segments": count, "vref": 22, "clock_vref": 24, "trim_even": 0, "trim_odd": 0}
    with pytest.raises(ValueError, match="driver segments"):
        lane.static_sources(bench, codes)


def test_segment_enables_reach_the_victim_and_clock_drivers_only():
    text = (spice.ROOT / "benches" / "lane.sp").read_text().replace("\n+", "")
    takers = {line.split()[0]: line.split() for line in text.splitlines()
              if line.startswith("X") and "en0" in line.split()}
    assert sorted(takers) == ["Xtx", "Xtxc"]
    assert all(line[-1] == "tx_lane" and line[12:20] == [f"en{k}" for k in range(8)] for line in takers.values())
    assert [line[20] for line in takers.values()] == ["tpad_v", "tpad_c"]

    # check that only a pad cell and the channel sit on each neighbour pad
    for pad in ("tpad_a", "tpad_b"):
        users = [line.split()[0] for line in text.splitlines() if line.startswith("X") and pad in line.split()]
        assert sorted(users) == ["Xch", f"X{pad}"]


@pytest.mark.parametrize("deck", ["lane"])
def test_clock_pad_carries_the_reference_receiver(deck):
    text = (spice.ROOT / "benches" / f"{deck}.sp").read_text()
    loads = [line.split() for line in text.splitlines() if line.startswith("X") and line.split()[-1] == "preamp"]
    assert [line[1] for line in loads] == ["rpad_c"]
    ladder = loads[0][2]
    assert any(line.startswith("X") and line.split()[-1] == "vref_dac" and line.split()[7] == ladder
               for line in text.splitlines())


def write_raw(path, names, rows):
    table = np.asarray(rows, dtype=float)
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_last_values_keep_node_voltages_only(tmp_path):
    names = ["time", "v(vbp)", "v(n.xbias.np_ref#di)", "i(vrx)", "v(xrx.vref)"]
    write_raw(tmp_path / "rest.raw", names, [[0, 0.7, 0.1, -1e-6, 0.0], [1e-9, 0.36, 0.2, -2e-6, 0.088]])
    nodes, volts = lane.last_values(tmp_path / "rest.raw")
    assert nodes == ["vbp", "xrx.vref"]
    assert volts == pytest.approx([0.36, 0.088])


def test_last_values_read_an_operating_point(tmp_path):
    write_raw(tmp_path / "op.raw", ["v(ck8)", "v(vbp)", "i(vrx)"], [[0.0, 0.361, -2e-6]])
    nodes, volts = lane.last_values(tmp_path / "op.raw")
    assert nodes == ["ck8", "vbp"]
    assert volts == pytest.approx([0.0, 0.361])


def test_last_values_fail_on_a_garbled_or_broken_file(tmp_path):
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        lane.last_values(tmp_path / "text.raw")
    with pytest.raises(ValueError):
        lane.last_values(tmp_path / "missing.raw")
    write_raw(tmp_path / "nan.raw", ["time", "v(vbp)"], [[0, 0.7], [1e-9, float("nan")]])
    with pytest.raises(ValueError):
        lane.last_values(tmp_path / "nan.raw")
    (tmp_path / "empty.raw").write_bytes(b"No. Variables: 0\nVariables:\nBinary:\n")
    with pytest.raises(ValueError):
        lane.last_values(tmp_path / "empty.raw")


def test_node_sets_cover_every_node():
    nodes = [f"n{k}" for k in range(11)]
    text = lane.node_sets(nodes, np.arange(11) * 0.01)
    lines = text.splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    assert "v(n0)=0" in lines[0] and "v(n10)=0.1" in lines[1]
    assert sum(line.count("=") for line in lines) == 11


def test_progress_marks_read_each_logged_time(tmp_path):
    path = tmp_path / "progress.txt"
    assert lane.progress_marks(path) == []
    path.write_text("5.0004E-10\n1.0001E-09\n")
    assert lane.progress_marks(path) == pytest.approx([5.0004e-10, 1.0001e-09])


def test_reporting_prints_new_marks(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lane, "PROGRESS_POLL", 0.05)
    path = tmp_path / "progress.txt"
    with lane.reporting(path, 4e-9, "lane at tt"):
        path.write_text("1.0001E-09\n")
        time.sleep(0.3)
    out = capsys.readouterr().out
    assert "lane at tt: 1.0 of 4.0 ns" in out
    assert out.count("lane at tt") == 1


def clock(period, stop=6e-9, edge=10e-12, stretch_at=None, stretch=0.0):
    """A 0.7 V clock with linear edges, one cycle from stretch_at on made longer by stretch."""
    points = []
    start = 20e-12
    while start < stop:
        points += [(start, 0.0), (start + edge, 0.7), (start + period / 2, 0.7), (start + period / 2 + edge, 0.0)]
        start += period + (stretch if stretch_at is not None and abs(start - stretch_at) < period / 2 else 0.0)
    moments, levels = zip(*points)
    time_axis = np.arange(0, stop, 0.25e-12)
    return time_axis, np.interp(time_axis, moments, levels)


@pytest.mark.parametrize("period", [CLOCK_PERIOD, 4 * CLOCK_PERIOD])
def test_clock_period_passes_a_clock_at_its_period(period):
    time_axis, volts = clock(period)
    worst = lane.clock_period(time_axis, volts, 0.35, period, 1e-9, 5e-9, "clk")
    assert worst == pytest.approx(period, abs=0.01e-12)


@pytest.mark.parametrize("stretch", [2e-12, -2e-12])
def test_clock_period_fails_a_stretched_or_shortened_cycle(stretch):
    time_axis, volts = clock(CLOCK_PERIOD, stretch_at=2e-9, stretch=stretch)
    with pytest.raises(ValueError, match="period is"):
        lane.clock_period(time_axis, volts, 0.35, CLOCK_PERIOD, 1e-9, 3e-9, "clk")
    assert lane.clock_period(time_axis, volts, 0.35, CLOCK_PERIOD, 2.5e-9, 5e-9, "clk") == pytest.approx(CLOCK_PERIOD)


def test_clock_period_fails_a_clock_at_the_wrong_period():
    time_axis, volts = clock(2 * CLOCK_PERIOD)
    with pytest.raises(ValueError, match="period is"):
        lane.clock_period(time_axis, volts, 0.35, CLOCK_PERIOD, 1e-9, 3e-9, "clk")


def test_clock_period_fails_without_edges():
    time_axis = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.clock_period(time_axis, np.where(time_axis < 2e-9, 0.0, 0.7), 0.35, CLOCK_PERIOD, 1e-9, 3e-9, "clk")


# run length and the compared words

def retime_clock(phase, stop, step=1e-12):
    """A 2 GHz retime clock with linear 10 ps edges, rising at phase and every word after."""
    time = np.arange(0, stop, step)
    into = (time - phase) % WORD_TIME
    volts = np.interp(into, [0, 5e-12, WORD_TIME / 2 - 5e-12, WORD_TIME / 2 + 5e-12, WORD_TIME - 5e-12, WORD_TIME],
                      [0.35, 0.7, 0.7, 0.0, 0.0, 0.35])
    return time, volts


@pytest.mark.parametrize("offset", [1e-12, 0.2e-9, 0.49e-9])
def test_the_run_outlasts_the_last_compared_word_at_any_retime_phase(offset):
    start = stimulus.CLOCK_START + lane.SETTLE_WORDS * WORD_TIME
    stop = lane.run_stop()
    time, rclk = retime_clock(start + offset, stop)
    moments = lane.read_moments(time, rclk, 0.7, start, stop)
    assert moments.size == lane.COMPARED_WORDS
    assert moments[0] == pytest.approx(start + offset + WORD_TIME / 2, abs=0.1e-12)
    assert np.diff(moments) == pytest.approx(np.full(lane.COMPARED_WORDS - 1, WORD_TIME), abs=0.1e-12)


def test_a_word_read_at_the_end_of_the_run_or_too_few_cycles_fail():
    start = stimulus.CLOCK_START + lane.SETTLE_WORDS * WORD_TIME
    stop = lane.run_stop()
    time, rclk = retime_clock(start + WORD_TIME - 1e-12, stop)
    with pytest.raises(ValueError, match="too close to the run's end"):
        lane.read_moments(time, rclk, 0.7, start, stop - lane.READ_MARGIN)
    with pytest.raises(ValueError, match="only 15 retime cycles"):
        lane.read_moments(time, rclk, 0.7, start + WORD_TIME, stop)


def test_held_lane_settles_by_a_transient_in_fine_steps():
    text = (spice.ROOT / "benches" / "lane.sp").read_text()
    held = text.split("if rest_run > 0\n", 1)[1].split("\nend\n", 1)[0].split()
    assert held[0] == "optran" and held[7] == "run"
    assert held[1:4] == ["0", "0", "0"]

    # check the step stays under the 5 ps that stopped the held start, and the settling time
    assert spice_number(held[4]) <= 2e-12
    assert spice_number(held[5]) >= 4e-9
