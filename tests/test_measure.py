"""Waveform measurement tests"""

import numpy as np
import pytest

from haglane.measure import bits_from_words, compare, energy, eye, logic_bits, read_wrdata, sample, sampled_eye
from haglane.prbs import advanced, prbs7

UI = 62.5e-12
HIGH = 0.2
RISE, FALL, JITTER = 10e-12, 30e-12, 4e-12
FEMTO = 1e-15


def nrz(levels, rise=RISE, fall=FALL, jitter=JITTER):
    """Piecewise-linear NRZ on an uneven time grid; edge j starts jitter early or late after boundary j."""
    offsets = [jitter if j % 3 == 0 else -jitter for j in range(len(levels))]
    points = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        old, new = levels[j - 1], levels[j]
        if new != old:
            begin = j * UI + offsets[j]
            points += [(begin, old), (begin + (rise if new > old else fall), new)]
    points.append((len(levels) * UI, levels[-1]))
    corners = np.array(points)
    steps = np.cumsum(np.tile([0.3e-12, 0.7e-12, 1.1e-12], 3 * len(levels)))
    time = np.union1d(corners[:, 0], steps[steps < corners[-1, 0]])
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def raised_cosine(bits):
    """NRZ whose edges are half cosines one UI long, centred on the UI boundaries."""
    time = np.union1d(np.linspace(0, len(bits) * UI, 40 * len(bits)), np.arange(2 * len(bits) + 1) * UI / 2)
    volts = np.full_like(time, HIGH * bits[0])
    for j in range(1, len(bits)):
        phase = np.clip((time - j * UI) / UI, -0.5, 0.5)
        volts += HIGH * (bits[j] - bits[j - 1]) * 0.5 * (1 + np.sin(np.pi * phase))
    return time, volts


BITS = prbs7(140)


def test_trapezoid_eye_with_sent_bits():
    time, volts = nrz(HIGH * BITS)
    found = eye(time, volts, UI, 2 * UI, 130 * UI, levels=BITS[2:130])

    # expect the flat top's centre and the threshold where both edges cross together
    assert found.height == pytest.approx(HIGH, abs=1e-6)
    assert found.width == pytest.approx(1 - 2 * JITTER / UI, abs=0.003)
    assert found.phase == pytest.approx((FALL + UI) / 2, abs=0.3e-12)
    assert found.threshold == pytest.approx(HIGH * FALL / (RISE + FALL), abs=0.002)


def test_trapezoid_eye_by_threshold_matches():
    time, volts = nrz(HIGH * BITS)
    by_bits = eye(time, volts, UI, 2 * UI, 130 * UI, levels=BITS[2:130])
    by_threshold = eye(time, volts, UI, 2 * UI, 130 * UI)
    assert by_threshold.height == pytest.approx(by_bits.height, abs=1e-6)
    assert by_threshold.width == pytest.approx(by_bits.width, abs=0.003)
    assert by_threshold.phase == pytest.approx(by_bits.phase, abs=0.3e-12)
    assert by_threshold.threshold == pytest.approx(by_bits.threshold, abs=0.002)


def test_eye_found_whole_when_window_is_shifted():
    time, volts = nrz(HIGH * BITS)
    centre = (FALL + UI) / 2

    # shift the window 25 ps
    shifted = eye(time, volts, UI, 2 * UI + 25e-12, 130 * UI + 25e-12, levels=BITS[2:130])
    assert shifted.phase == pytest.approx(centre - 25e-12, abs=0.3e-12)
    assert shifted.width == pytest.approx(1 - 2 * JITTER / UI, abs=0.003)

    # straddle the UI start
    wrapped = eye(time, volts, UI, 2 * UI + 50e-12, 130 * UI + 50e-12)
    assert wrapped.phase == pytest.approx(centre - 50e-12 + UI, abs=0.3e-12)
    assert wrapped.width == pytest.approx(1 - 2 * JITTER / UI, abs=0.003)
    assert wrapped.height == pytest.approx(HIGH, abs=1e-6)


def test_raised_cosine_eye():
    time, volts = raised_cosine(BITS)
    found = eye(time, volts, UI, 2 * UI, 130 * UI, levels=BITS[2:130])
    assert found.height == pytest.approx(HIGH, abs=1e-4)
    assert found.phase == pytest.approx(UI / 2, abs=0.3e-12)
    assert found.width == pytest.approx(1.0, abs=0.005)
    assert found.threshold == pytest.approx(HIGH / 2, abs=0.002)


def test_sharp_edges_centre_phase_and_threshold():
    time, volts = nrz(HIGH * BITS, rise=1e-15, fall=1e-15, jitter=0.0)
    found = eye(time, volts, UI, 2 * UI, 130 * UI, levels=BITS[2:130])

    # expect every phase and threshold open, so take the middle of both
    assert found.height == pytest.approx(HIGH, abs=1e-6)
    assert found.width == pytest.approx(1.0, abs=0.003)
    assert found.phase == pytest.approx(UI / 2, abs=0.3e-12)
    assert found.threshold == pytest.approx(HIGH / 2, abs=0.002)


@pytest.mark.parametrize("weak", [(0.16, 0.18), (0.18, 0.16)])
def test_lowest_one_and_highest_zero_in_both_orders(weak):
    levels = HIGH * BITS.astype(float)

    # weaken isolated bits only, so no level lingers from a neighbour
    middle = np.arange(10, 120)
    ones = middle[(BITS[middle] == 1) & (BITS[middle - 1] == 0) & (BITS[middle + 1] == 0)]
    zeros = middle[(BITS[middle] == 0) & (BITS[middle - 1] == 1) & (BITS[middle + 1] == 1)]
    levels[ones[0]], levels[ones[-1]] = weak
    levels[zeros[len(zeros) // 2]] = 0.03
    time, volts = nrz(levels, fall=RISE, jitter=0.0)
    found = eye(time, volts, UI, 2 * UI, 130 * UI, levels=BITS[2:130])
    assert found.height == pytest.approx(0.16 - 0.03, abs=1e-6)


def test_wrong_bits_close_the_eye():
    bits = BITS[2:130].copy()
    one, zero = np.flatnonzero(bits)[10], np.flatnonzero(bits == 0)[10]
    bits[one], bits[zero] = 0, 1
    time, volts = nrz(HIGH * BITS)
    found = eye(time, volts, UI, 2 * UI, 130 * UI, levels=bits)
    assert found.height < -0.1
    assert found.width == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_sampled_eye_picks_worst_in_both_orders(order):
    samples = np.array([[0.1, 0.18, 0.1], [0.1, 0.15, 0.1], [0.1, 0.02, 0.1], [0.1, 0.05, 0.1]])[::order]
    bits = np.array([1, 1, 0, 0])[::order]
    found = sampled_eye([0.0, 1e-12, 2e-12], samples, bits)
    assert found.height == pytest.approx(0.10)
    assert found.offset == 1e-12
    assert found.threshold == pytest.approx(0.10, abs=0.001)


def test_compare_counts_flips_and_unknowns_at_the_right_shift():
    sent = prbs7(127)
    received = list(sent[(np.arange(150) + 40) % 127])
    for index in (3, 77, 120):
        received[index] = 1 - received[index]
    received[60] = None
    assert compare(received, sent) == (4, 150, 40)


def test_compare_finds_pin_advance():
    sent = prbs7(254)
    assert compare(list(advanced(sent[:200], 5)), sent) == (0, 200, 55)


def test_logic_bits_refuse_marginal_levels():
    vdd = 0.7
    assert logic_bits([0.0, 0.2, 0.22, 0.35, 0.48, 0.5, 0.69], vdd) == [0, 0, None, None, None, 1, 1]


def test_bits_from_words_in_sent_order():
    time = np.array([0, 100e-12, 110e-12, 500e-12, 510e-12, 1e-9])
    first = np.array([0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    second = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    moments = [50e-12, 300e-12, 505e-12]
    assert bits_from_words(time, [first, second], moments, 0.7) == [1, 0, 0, 1, None, None]


def test_energy_of_constant_current():
    time = np.cumsum(np.tile([1e-12, 7e-12, 3e-12], 1100))
    current = np.full_like(time, -1e-3)
    assert energy(time, current, 0.7, 1e-9, 11e-9, 160) / FEMTO == pytest.approx(43.75, rel=1e-9)
    assert energy(time, current, np.full_like(time, 0.7), 1e-9, 11e-9, 160) / FEMTO == pytest.approx(43.75, rel=1e-9)


def test_energy_of_current_pulse():
    corners = [0, 1e-9, 1.1e-9, 2.1e-9, 2.2e-9, 4e-9]
    time = np.union1d(corners, np.cumsum(np.tile([13e-12, 29e-12], 70)))
    current = np.interp(time, corners, [0, 0, -2e-3, -2e-3, 0, 0])
    assert energy(time, current, 0.7, 0.5e-9, 3e-9, 16) / FEMTO == pytest.approx(96.25, rel=1e-9)

    # end the window on the flat top
    assert energy(time, current, 0.7, 0.5e-9, 1.6e-9, 16) / FEMTO == pytest.approx(48.125, rel=1e-9)


def test_energy_refuses_flipped_current():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy(time, np.full_like(time, 1e-3), 0.7, 0, 1e-9, 16)


def test_read_wrdata_both_layouts(tmp_path):
    paired = tmp_path / "paired.txt"
    paired.write_text(" 0.0e+00 0.0 0.0e+00 1.0\n 1.0e-12 0.5 1.0e-12 2.0\n 2.0e-12 0.7 2.0e-12 3.0\n")
    single = tmp_path / "single.txt"
    single.write_text(" time v(a) i(v1)\n 0.0e+00 0.0 1.0\n 1.0e-12 0.5 2.0\n 2.0e-12 0.7 3.0\n")
    for path in (paired, single):
        time, (volts, current) = read_wrdata(path)
        assert np.allclose(time, [0, 1e-12, 2e-12]) and np.allclose(volts, [0, 0.5, 0.7])
        assert np.allclose(current, [1, 2, 3])
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "missing.txt")


# garbled inputs
GOOD_TIME, GOOD_VOLTS = nrz(HIGH * BITS[:20])
REVERSED = GOOD_TIME[::-1].copy()
WITH_NAN = GOOD_VOLTS.copy()
WITH_NAN[30] = np.nan
END = GOOD_TIME[-1]
CASES = {
    "eye empty": lambda: eye([], [], UI, 0, END),
    "eye NaN": lambda: eye(GOOD_TIME, WITH_NAN, UI, 2 * UI, 18 * UI),
    "eye reversed time": lambda: eye(REVERSED, GOOD_VOLTS, UI, 2 * UI, 18 * UI),
    "eye window outside": lambda: eye(GOOD_TIME, GOOD_VOLTS, UI, 2 * UI, END + UI),
    "eye window backwards": lambda: eye(GOOD_TIME, GOOD_VOLTS, UI, 18 * UI, 2 * UI),
    "eye one UI": lambda: eye(GOOD_TIME, GOOD_VOLTS, UI, 2 * UI, 3 * UI),
    "eye short bits": lambda: eye(GOOD_TIME, GOOD_VOLTS, UI, 2 * UI, 18 * UI, levels=BITS[2:17]),
    "eye bad bit": lambda: eye(GOOD_TIME, GOOD_VOLTS, UI, 2 * UI, 4 * UI, levels=[1, 2]),
    "eye all ones": lambda: eye(GOOD_TIME, GOOD_VOLTS, UI, 2 * UI, 4 * UI, levels=[1, 1]),
    "eye flat": lambda: eye(GOOD_TIME, np.zeros_like(GOOD_TIME), UI, 2 * UI, 18 * UI),
    "eye zero UI": lambda: eye(GOOD_TIME, GOOD_VOLTS, 0.0, 2 * UI, 18 * UI),
    "eye NaN UI": lambda: eye(GOOD_TIME, GOOD_VOLTS, np.nan, 2 * UI, 18 * UI),
    "eye sampled inside the opening": lambda: sampled_eye([0, 1e-12], [[0.2, 0.2], [0.0, 0.0]], [1, 0]),
    "compare empty": lambda: compare([], prbs7(127)),
    "compare short": lambda: compare(list(prbs7(100)), prbs7(127)),
    "compare NaN": lambda: compare([np.nan] + list(prbs7(130)), prbs7(127)),
    "compare not periodic": lambda: compare(list(prbs7(130)), np.r_[prbs7(128), 1 - prbs7(130)[128:]]),
    "compare sent with None": lambda: compare(list(prbs7(130)), [None] + list(prbs7(126))),
    "sample outside": lambda: sample(GOOD_TIME, GOOD_VOLTS, [END + 1e-12]),
    "sample reversed": lambda: sample(REVERSED, GOOD_VOLTS, [1e-12]),
    "logic empty": lambda: logic_bits([], 0.7),
    "logic NaN": lambda: logic_bits([0.0, np.nan], 0.7),
    "logic no vdd": lambda: logic_bits([0.0], None),
    "words none": lambda: bits_from_words(GOOD_TIME, [], [1e-12], 0.7),
    "words NaN": lambda: bits_from_words(GOOD_TIME, [WITH_NAN], [1e-12], 0.7),
    "words outside": lambda: bits_from_words(GOOD_TIME, [GOOD_VOLTS], [-1e-12], 0.7),
    "energy empty": lambda: energy([], [], 0.7, 0, 1e-9, 16),
    "energy NaN": lambda: energy(GOOD_TIME, -WITH_NAN, 0.7, 0, END, 16),
    "energy reversed": lambda: energy(REVERSED, -GOOD_VOLTS, 0.7, 0, END, 16),
    "energy window outside": lambda: energy(GOOD_TIME, -GOOD_VOLTS, 0.7, 0, END * 2, 16),
    "energy no bits": lambda: energy(GOOD_TIME, -GOOD_VOLTS, 0.7, 0, END, 0),
    "energy volts NaN": lambda: energy(GOOD_TIME, -GOOD_VOLTS, WITH_NAN, 0, END, 16),
    "energy volts short": lambda: energy(GOOD_TIME, -GOOD_VOLTS, GOOD_VOLTS[:-1], 0, END, 16),
}


@pytest.mark.parametrize("case", CASES)
def test_garbled_input_raises(case):
    with pytest.raises(ValueError):
        CASES[case]()
