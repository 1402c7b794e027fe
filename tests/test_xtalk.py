"""Crosstalk bench tests"""

import re

import numpy as np
import pytest

from haglane import blocks, spice, xtalk
from haglane.xtalk import Periodic

UI = 62.5e-12
DT = 0.25e-12
SWING = 0.2
LATENCY = 30e-12
BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0])
APEX = LATENCY + UI


def ramp_victim(bits=BITS):
    """The far pad of bits whose edges ramp linearly over exactly one UI from LATENCY after each launch.

    The eye opens only at APEX after each launch, where every one reads SWING and every zero 0.
    """
    time = DT * np.arange(int(round(bits.size * UI / DT)))
    corners = LATENCY + UI * np.arange(bits.size)
    return Periodic(DT, np.interp(time, corners, SWING * np.roll(bits, 1), period=bits.size * UI))


def spike(height, centre, half_width=6e-12, bits=BITS):
    """A triangular spike of the given height at centre, once a period."""
    time = DT * np.arange(int(round(bits.size * UI / DT)))
    distance = np.abs((time - centre + bits.size * UI / 2) % (bits.size * UI) - bits.size * UI / 2)
    return Periodic(DT, height * np.clip(1 - distance / half_width, 0, None))


# Neighbour a's spike pulls down the lone one of bit 6 at an offset of -7 ps, neighbour b's lifts
# the lone zero of bit 1 at +12 ps, and no other one or zero can be reached within 40 ps. Both
# spikes are less steep than the eye's sides, so moving the phase never dodges them.
DOWN, UP = 0.012, 0.007
A_SPIKE = spike(-DOWN, APEX + 6 * UI + 7e-12)
B_SPIKE = spike(UP, APEX + 1 * UI - 12e-12)


def test_victim_alone_gives_its_swing():
    found = xtalk.worst_case(ramp_victim(), (spike(0, 0), spike(0, 0)), BITS)
    assert found.quiet.height == pytest.approx(SWING, abs=1e-6)
    assert found.loss == pytest.approx(0, abs=1e-9)


def test_eye_centre_is_the_apex():
    assert xtalk.eye_centre(ramp_victim(), BITS, UI) == pytest.approx(APEX, abs=0.01e-12)


def test_worst_offsets_and_loss_of_known_spikes():
    found = xtalk.worst_case(ramp_victim(), (A_SPIKE, B_SPIKE), BITS)
    assert found.offsets[0] == pytest.approx(-7e-12, abs=0.01e-12)
    assert found.offsets[1] == pytest.approx(12e-12, abs=0.01e-12)
    assert found.loss == pytest.approx(DOWN + UP, abs=0.05e-3)
    assert found.switching.height == pytest.approx(SWING - DOWN - UP, abs=0.05e-3)


def test_neighbours_in_the_other_order():
    found = xtalk.worst_case(ramp_victim(), (B_SPIKE, A_SPIKE), BITS)
    assert found.offsets[0] == pytest.approx(12e-12, abs=0.01e-12)
    assert found.offsets[1] == pytest.approx(-7e-12, abs=0.01e-12)
    assert found.loss == pytest.approx(DOWN + UP, abs=0.05e-3)


def test_a_spike_of_the_wrong_sign_reaches_no_bit():
    # lifting the one of bit 6 costs nothing, and no zero lies within 40 ps of it
    found = xtalk.worst_case(ramp_victim(), (spike(DOWN, APEX + 6 * UI + 7e-12), B_SPIKE), BITS)
    assert found.loss == pytest.approx(UP, abs=0.05e-3)


def test_coarse_grid_heights_at_zero_offsets():
    found = xtalk.worst_case(ramp_victim(), (A_SPIKE, B_SPIKE), BITS)
    middle = found.grid.size // 2
    assert found.grid[middle] == 0
    assert found.grid[0] == pytest.approx(-40e-12) and found.grid[-1] == pytest.approx(40e-12)

    # 7 and 12 ps off, a spike of 6 ps half width misses the apex
    assert found.grid_heights[middle, middle] == pytest.approx(SWING, abs=1e-6)


def test_samples_of_a_late_neighbour():
    record = spike(1.0, 2 * UI)
    found = xtalk.samples(record, UI, np.array([2 * UI]), offset=3 * UI)
    assert found.shape == (BITS.size, 1)
    assert found[2, 0] == pytest.approx(0.0)
    assert found[3, 0] == pytest.approx(1.0)


def test_worst_bits():
    values = np.array([[0.20, 0.15], [0.01, 0.06], [0.18, 0.10], [0.03, 0.02]])
    assert xtalk.worst_bits(values, [1, 0, 1, 0]) == (0, 2, 3)


@pytest.mark.parametrize("record, message", [
    (Periodic(DT, np.zeros(10)), "spans"),
    (Periodic(DT, np.full(4000, np.nan)), "NaN"),
    (Periodic(0.0, np.zeros(4000)), "positive"),
    ((DT, np.zeros(4000)), "Periodic"),
])
def test_garbled_records_fail(record, message):
    with pytest.raises(ValueError, match=message):
        xtalk.worst_case(ramp_victim(), (record, B_SPIKE), BITS)


def test_sequence_without_zeros_fails():
    with pytest.raises(ValueError):
        xtalk.worst_case(ramp_victim(), (A_SPIKE, B_SPIKE), np.ones(BITS.size, dtype=int))


def test_one_neighbour_fails():
    with pytest.raises(ValueError, match="two neighbours"):
        xtalk.worst_case(ramp_victim(), (A_SPIKE,), BITS)


# period records from the pattern deck

def repeating(drift=0.0):
    period = xtalk.PERIOD_BITS * UI
    time = np.arange(0, xtalk.launch(xtalk.LEAD_BITS + xtalk.PERIOD_BITS + xtalk.TAIL_BITS + 1), 0.5e-12)
    return time, 0.1 + 0.05 * np.sin(2 * np.pi * 5 * time / period) + drift * time / period


def test_period_record_of_a_repeating_pad():
    time, far = repeating()
    record = xtalk.period_record(time, far, xtalk.LEAD_BITS, "pad")
    assert record.values.size * record.dt == pytest.approx(xtalk.PERIOD_BITS * UI)
    start = xtalk.launch(xtalk.LEAD_BITS)
    assert record.values[400] == pytest.approx(np.interp(start + 400 * record.dt, time, far))


def test_period_record_that_drifts_fails():
    with pytest.raises(ValueError, match="repeats within"):
        xtalk.period_record(*repeating(drift=1e-3), xtalk.LEAD_BITS, "pad")


def test_period_record_of_a_short_run_fails():
    time, far = repeating()
    keep = time < xtalk.launch(xtalk.LEAD_BITS + xtalk.PERIOD_BITS)
    with pytest.raises(ValueError, match="ends before"):
        xtalk.period_record(time[keep], far[keep], xtalk.LEAD_BITS, "pad")


# direct check

def plans():
    return {"s": {"predicted": np.array([0.150, 0.055])}, "q": {"predicted": np.array([0.165, 0.022])}}


def test_check_loss_of_known_levels():
    measured = {"s": np.array([0.151, 0.054]), "q": np.array([0.165, 0.022])}
    direct, superposed, worst = xtalk.judge_check(plans(), measured)

    # quiet 143 mV, switching 97 mV by superposition and 95 mV directly
    assert superposed == pytest.approx(0.143 - 0.095)
    assert direct == pytest.approx(0.143 - 0.097)
    assert worst == pytest.approx(0.001)


def test_check_loss_beyond_its_share_fails():
    # superposition loses 48 mV, so the direct run may differ by 4.8 mV
    measured = {"s": np.array([0.150 + 0.0025, 0.055 - 0.0025]), "q": np.array([0.165 - 0.0005, 0.022])}
    with pytest.raises(ValueError, match="apart"):
        xtalk.judge_check(plans(), measured)
    measured = {"s": np.array([0.150 + 0.002, 0.055 - 0.002]), "q": np.array([0.165, 0.022])}
    assert xtalk.judge_check(plans(), measured)[0] == pytest.approx(0.143 - 0.099)


def test_check_beyond_its_tolerance_fails():
    measured = {"s": np.array([0.150, 0.055 + 2 * xtalk.SAMPLE_TOLERANCE]), "q": np.array([0.165, 0.022])}
    with pytest.raises(ValueError, match="misses the direct run"):
        xtalk.judge_check(plans(), measured)


@pytest.mark.parametrize("measured", [{"s": np.array([0.15, 0.05])},
                                      {"s": np.array([0.15, np.nan]), "q": np.array([0.16, 0.02])},
                                      {"s": np.array([0.15]), "q": np.array([0.16, 0.02])}])
def test_check_with_missing_levels_fails(measured):
    with pytest.raises(ValueError):
        xtalk.judge_check(plans(), measured)


def test_segments_hold_each_worst_bits_history():
    pattern = np.arange(127) % 2
    found = xtalk.segments(pattern, (3, 60))
    assert found.size == 2 * (xtalk.LEAD_BITS + 2)
    assert list(found[:xtalk.LEAD_BITS + 2]) == list(pattern[np.arange(3 - xtalk.LEAD_BITS, 5) % 127])
    assert found[xtalk.LEAD_BITS] == pattern[3] and found[2 * xtalk.LEAD_BITS + 2] == pattern[60]


# held driver

def test_held_driver_keeps_the_output_stage_held_low():
    text = xtalk.held_driver(spice.cells_text(["driver"]))
    devices = [line.split() for line in text.splitlines() if line[:1] == "N"]
    assert len(devices) == 16
    ups = [fields for fields in devices if fields[0].startswith("Nup")]
    downs = [fields for fields in devices if fields[0].startswith("Ndown")]
    assert len(ups) == 8 and all(fields[2] == "vss" for fields in ups)
    assert len(downs) == 8 and all(fields[2] == "vdd" for fields in downs)
    assert sum(line.startswith("R") for line in text.splitlines()) == 16


def test_held_driver_with_six_segments_lets_two_go():
    text = xtalk.held_driver(spice.cells_text(["driver"]), segments=6)
    downs = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("Ndown")}
    assert [downs[f"Ndown{k}_out"] for k in range(8)] == ["vdd"] * 6 + ["vss"] * 2


@pytest.mark.parametrize("netlist", ["", ".subckt driver d pad vss\nNx pad d vss vss nmos_rvt\n.ends driver\n",
                                     ".subckt driver d pad vddq vdd vss\nNx pad d vdd vss nmos_rvt\n.ends driver\n"])
def test_held_driver_of_a_garbled_netlist_fails(netlist):
    with pytest.raises(ValueError):
        xtalk.held_driver(netlist)


def test_transmitter_clock_rises_at_odd_launches():
    text = xtalk.transmitter_sources("t", [0, 1, 1, 0], 0.7)
    start = xtalk.launch(1) - xtalk.CLOCK_PERIOD * np.floor((xtalk.launch(1) - xtalk.CLOCK_LEAD) / xtalk.CLOCK_PERIOD)
    assert f"time-{start:.6e}" in text

    # bit 2 is the even input's second level, moved half a UI before its launch
    assert f"{xtalk.launch(2) - UI / 2:.6e}" in text.split("Beven_t")[1].split("Bevenb_t")[0]


def earliest_clock():
    """Hold ends and first rises of the bench clocks of a transmitter OFFSET_LIMIT early."""
    text = xtalk.transmitter_sources("t", [0, 1, 1, 0], 0.7, -xtalk.OFFSET_LIMIT)
    held = [float(value) for value in re.findall(r"time<([-+.0-9e]+)", text)]
    rises = [float(value) for value in re.findall(r"sin\([-+.0-9e]+\*\(time-([-+.0-9e]+)\)\)", text)]
    assert len(held) == len(rises) == 2
    return held, rises


def test_earliest_transmitter_clock_runs_from_its_first_launch():
    held, rises = earliest_clock()
    assert min(held) > 0
    assert max(rises) <= xtalk.launch(1, -xtalk.OFFSET_LIMIT) + 1e-15


def test_first_launch_too_early_for_the_clock(monkeypatch):
    monkeypatch.setattr(xtalk, "FIRST_LAUNCH", 0.0)
    held, rises = earliest_clock()
    assert max(rises) > xtalk.launch(1, -xtalk.OFFSET_LIMIT)


def test_deck_options():
    body = xtalk.deck_body("t", {"v": {"a": None, "v": "t", "b": None}}, "t.txt", spice.cells_text(["driver"]), 8)
    assert ".option gminsteps=0" in body.splitlines()
    assert not any("reltol" in line for line in body.splitlines())
    assert blocks.KLU.search(body)


# mirrored neighbours

def link():
    return (spice.ROOT / "benches" / "xtalk_link.sp").read_text() + (spice.ROOT / "channel" / "channel.sp").read_text()


def test_mirrored_names():
    assert [xtalk.mirrored(name) for name in ("in_a", "a1", "xrpad_b.x", "b_d2", "vbp", "calb", "tpad_v")] == \
        ["in_b", "b1", "xrpad_a.x", "a_d2", "vbp", "calb", "tpad_v"]


def test_the_line_is_its_own_mirror_image():
    assert xtalk.mirror_symmetric(link())


@pytest.mark.parametrize("line, changed", [
    ("Kvb Lext_v Lext_b 0.539", "Kvb Lext_v Lext_b 0.54"),
    ("Cmutual_vb v b {share*3.975e-16}", "Cmutual_vb v b {share*3.9e-16}"),
    ("Lext_b b1 b2", "Lext_b b2 b1"),
    ("Xterm_b rpad_b vss termination", "Xterm_b rpad_b vss pad"),
])
def test_a_line_changed_on_one_side_is_not_symmetric(line, changed):
    assert line in link()
    assert not xtalk.mirror_symmetric(link().replace(line, changed))


def test_mirror_of_a_netlist_without_the_line_fails():
    with pytest.raises(ValueError, match="xtalk_line"):
        xtalk.mirror_symmetric(".subckt other a b\nR1 a b 1\n.ends other\n")


def test_neighbour_patterns_are_rotations():
    sent = xtalk.patterns()
    shift = xtalk.rotation(sent["a"], sent["b"])
    assert shift is not None and 0 < shift < xtalk.PERIOD_BITS
    assert np.array_equal(np.roll(sent["a"], shift), sent["b"])
    assert xtalk.rotation(sent["a"], 1 - sent["a"]) is None


def test_rotated_record_is_late_by_whole_bits():
    record = spike(1.0, 2 * UI)
    moved = xtalk.rotated(record, 3)
    assert xtalk.level(moved, 5 * UI) == pytest.approx(1.0)
    assert xtalk.level(moved, 2 * UI) == pytest.approx(0.0)
    assert xtalk.level(xtalk.rotated(record, -2), 0.0) == pytest.approx(1.0)


def test_rotated_record_off_the_sample_grid_fails():
    with pytest.raises(ValueError, match="whole number"):
        xtalk.rotated(Periodic(0.3e-12, np.zeros(10)), 1)
