"""Lane bench helpers: edges, code sweep, trims and bench sources"""

import numpy as np
import pytest

from haglane import lane, stimulus
from haglane.stimulus import CLOCK_PERIOD, UI


def square(delay, period=CLOCK_PERIOD, stop=2e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    return time, 0.7 * (((time - delay) % period) < period / 2)


def test_crossings_find_rising_and_falling_edges():
    time, volts = square(30e-12)
    rises = lane.crossings(time, volts, 0.35, rising=True)
    falls = lane.crossings(time, volts, 0.35, rising=False)
    assert rises[1] - rises[0] == pytest.approx(CLOCK_PERIOD, abs=1e-12)
    assert (rises[0] % CLOCK_PERIOD) == pytest.approx(30e-12, abs=1e-12)
    assert (falls[0] - rises[0]) % CLOCK_PERIOD == pytest.approx(CLOCK_PERIOD / 2, abs=1e-12)


def test_crossings_fail_on_a_flat_line():
    with pytest.raises(ValueError):
        lane.crossings(np.arange(10.0), np.zeros(10), 0.35, rising=True)


def test_delay_after_takes_the_latest_reference():
    reference = np.arange(0, 2e-9, CLOCK_PERIOD)
    edges = reference + 40e-12
    assert lane.delay_after(reference, edges, 1e-9) == pytest.approx(40e-12)
    with pytest.raises(ValueError):
        lane.delay_after(reference, edges, 5e-9)


def test_unwrap_keeps_a_line_longer_than_a_period_continuous():
    true = 100e-12 + 2.5e-12 * np.arange(64)
    folded = list(true % CLOCK_PERIOD)
    unwrapped = np.array(lane.unwrap(folded))
    assert np.allclose(np.diff(unwrapped), 2.5e-12)
    assert unwrapped[-1] - unwrapped[0] == pytest.approx(63 * 2.5e-12)


def test_wrap_folds_into_half_a_ui():
    assert lane.wrap(UI * 3 + 5e-12) == pytest.approx(5e-12)
    assert lane.wrap(-UI - 5e-12) == pytest.approx(-5e-12)


@pytest.mark.parametrize("offset, step, code", [(6e-3, 2e-3, -3), (-6e-3, 2e-3, 3), (6e-3, -2e-3, 3)])
def test_trim_cancels_the_offset_in_both_signs(offset, step, code):
    assert lane.trim(offset, step) == code


def test_trim_fails_on_an_unusable_step():
    with pytest.raises(ValueError):
        lane.trim(5e-3, 0.0)
    with pytest.raises(ValueError):
        lane.trim(float("nan"), 2e-3)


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
