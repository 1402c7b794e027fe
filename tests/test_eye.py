"""Pulse-response eye tests"""

import numpy as np
import pytest

from haglane.eye import cursors, peak_distortion, sequence_eye
from haglane.measure import eye
from haglane.prbs import prbs7

UI = 62.5e-12
PEAK_TIME = 100e-12
PHASES = PEAK_TIME + np.linspace(-UI / 2, UI / 2, 257)


def triangle(peak, centre=PEAK_TIME, stop=1e-9):
    """A pulse rising and falling linearly over one UI either side of centre, on an uneven grid."""
    time = np.union1d(np.cumsum(np.tile([0.9e-12, 2.3e-12], 320)), [0, centre - UI, centre, centre + UI])
    time = time[time <= stop]
    return time, np.interp(time, [centre - UI, centre, centre + UI], [0, peak, 0], left=0, right=0)


def shaped(values):
    """A pulse through given cursors at PEAK_TIME + k UI (k from -1), zero a UI beyond both ends."""
    moments = PEAK_TIME + UI * np.arange(-2, len(values))
    time = np.union1d(np.linspace(0, 1e-9, 613), moments)
    return time, np.interp(time, moments, [0, *values, 0], left=0, right=0)


def test_cursors_of_known_pulse():
    time, pulse = shaped([0.01, 0.2, 0.03, -0.02, 0.005])
    found = cursors(time, pulse, UI, PEAK_TIME)
    assert found.main == 2
    assert np.allclose(found.values[:8], [0, 0.01, 0.2, 0.03, -0.02, 0.005, 0, 0], atol=1e-12)

    # sample halfway between cursors
    assert cursors(time, pulse, UI, PEAK_TIME + UI / 2).values[2] == pytest.approx(0.115)


def test_peak_distortion_counts_every_cursor_as_a_loss():
    found = peak_distortion(shaped([0.01, 0.2, 0.03, -0.02, 0.005]), [], UI, PHASES)
    assert found.heights[128] == pytest.approx(0.2 - 0.01 - 0.03 - 0.02 - 0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_distortion_of_triangle_with_crosstalk(sign):
    found = peak_distortion(triangle(0.2), [triangle(sign * 0.05)], UI, PHASES)

    # expect 0.2 (1 - 2|x| / UI) - 0.05
    assert found.height == pytest.approx(0.15)
    assert found.phase == pytest.approx(PEAK_TIME, abs=0.1e-12)
    assert found.width == pytest.approx(UI * (1 - 0.05 / 0.2), abs=0.1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_distortion_sums_aggressors_in_either_order(order):
    aggressors = [triangle(0.03), triangle(-0.01, centre=PEAK_TIME + UI / 4)][::order]
    found = peak_distortion(triangle(0.2), aggressors, UI, PHASES)
    assert found.heights[128] == pytest.approx(0.2 - 0.03 - 0.01)


def test_peak_distortion_width_around_best_phase():
    corners = [0, 82e-12, 90e-12, 98e-12, 104e-12, 105e-12, 125e-12, 126e-12, 1e-9]
    time = np.union1d(np.linspace(0, 1e-9, 801), corners)
    pulse = np.interp(time, corners, [0, 0, 0.2, 0, 0, 0.05, 0.05, 0, 0])

    # take the narrow tall opening, not the wide low one beside it
    found = peak_distortion((time, pulse), [], UI, PHASES)
    assert found.phase == pytest.approx(90e-12, abs=0.1e-12)
    assert found.width == pytest.approx(16e-12, abs=0.5e-12)


def test_peak_distortion_closed_eye():
    found = peak_distortion(triangle(0.2), [triangle(0.25)], UI, PHASES)
    assert found.height == pytest.approx(-0.05)
    assert found.width == 0.0


def test_sequence_eye_of_triangle():
    found = sequence_eye(triangle(0.2), prbs7(127), UI, PHASES)
    assert found.height == pytest.approx(0.2)
    assert found.phase == pytest.approx(PEAK_TIME, abs=0.1e-12)
    assert found.width == pytest.approx(UI, abs=0.3e-12)
    assert found.threshold == pytest.approx(0.1, abs=0.001)


def test_sequence_eye_aggressor_lands_one_ui_later():
    bits = prbs7(127)

    # send the victim's next bit on an aggressor that lands one UI late
    found = sequence_eye(triangle(0.2), bits, UI, PHASES, [triangle(0.05, centre=PEAK_TIME + UI)], [np.roll(bits, -1)])
    assert found.height == pytest.approx(0.25)
    assert found.phase == pytest.approx(PEAK_TIME, abs=0.1e-12)


def test_sequence_eye_agrees_with_folded_waveform():
    bits = prbs7(127)
    tau = 20e-12

    # build a one-pole pulse and the waveform of two periods from it
    def one_pole(time):
        rise = 0.2 * (1 - np.exp(-np.clip(time, 0, UI) / tau))
        return np.where(time < UI, rise, 0.2 * (1 - np.exp(-UI / tau)) * np.exp(-np.clip(time - UI, 0, None) / tau))

    time = np.union1d(np.cumsum(np.tile([0.4e-12, 1.1e-12], 10600)), UI * np.arange(255))
    volts = np.zeros_like(time)
    for index, bit in enumerate(np.tile(bits, 2)):
        volts += bit * np.where(time >= index * UI, one_pole(time - index * UI), 0)
    record_time = np.union1d(np.linspace(0, 12 * UI, 1500), UI * np.arange(13))
    model = sequence_eye((record_time, one_pole(record_time)), bits, UI, np.linspace(0, 2 * UI, 513))
    folded = eye(time, volts, UI, 127 * UI, 254 * UI, levels=bits)

    # expect one eye from both
    assert model.height == pytest.approx(folded.height, abs=2e-4)
    assert model.width / UI == pytest.approx(folded.width, abs=0.002)
    assert model.threshold == pytest.approx(folded.threshold, abs=0.002)
    assert (model.phase - folded.phase + UI / 2) % UI == pytest.approx(UI / 2, abs=0.3e-12)


GOOD = triangle(0.2)
REVERSED = (GOOD[0][::-1].copy(), GOOD[1])
WITH_NAN = (GOOD[0], np.where(np.arange(GOOD[0].size) == 40, np.nan, GOOD[1]))
CASES = {
    "cursors empty": lambda: cursors([], [], UI, 0),
    "cursors NaN": lambda: cursors(*WITH_NAN, UI, PEAK_TIME),
    "cursors reversed": lambda: cursors(*REVERSED, UI, PEAK_TIME),
    "cursors phase outside": lambda: cursors(*GOOD, UI, 2e-9),
    "cursors zero UI": lambda: cursors(*GOOD, 0.0, PEAK_TIME),
    "distortion empty": lambda: peak_distortion(([], []), [], UI, PHASES),
    "distortion NaN aggressor": lambda: peak_distortion(GOOD, [WITH_NAN], UI, PHASES),
    "distortion reversed": lambda: peak_distortion(REVERSED, [], UI, PHASES),
    "distortion phases outside": lambda: peak_distortion(GOOD, [], UI, PHASES + 1e-9),
    "distortion one phase": lambda: peak_distortion(GOOD, [], UI, [PEAK_TIME]),
    "distortion phases backwards": lambda: peak_distortion(GOOD, [], UI, PHASES[::-1]),
    "distortion no pair": lambda: peak_distortion(GOOD[0], [], UI, PHASES),
    "distortion no aggressor list": lambda: peak_distortion(GOOD, None, UI, PHASES),
    "sequence empty bits": lambda: sequence_eye(GOOD, [], UI, PHASES),
    "sequence all ones": lambda: sequence_eye(GOOD, [1] * 127, UI, PHASES),
    "sequence NaN bit": lambda: sequence_eye(GOOD, [np.nan] + [0, 1] * 63, UI, PHASES),
    "sequence aggressor bits missing": lambda: sequence_eye(GOOD, prbs7(127), UI, PHASES, [GOOD], []),
    "sequence aggressor bits short": lambda: sequence_eye(GOOD, prbs7(127), UI, PHASES, [GOOD], [prbs7(100)]),
    "sequence phases outside": lambda: sequence_eye(GOOD, prbs7(127), UI, PHASES - 1e-9),
    "sequence phases inside the eye": lambda: sequence_eye(GOOD, prbs7(127), UI, PHASES[100:150]),
    "distortion phases inside the eye": lambda: peak_distortion(GOOD, [], UI, PHASES[100:150]),
}


@pytest.mark.parametrize("case", CASES)
def test_garbled_input_raises(case):
    with pytest.raises(ValueError):
        CASES[case]()
