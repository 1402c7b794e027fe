"""Pin interface tests"""

import time

import numpy as np
import pytest

from haglane.model import interface, parameters, pulse, sampling, synthetic
from haglane.model.interface import PINS, PinArray
from haglane.stimulus import pin_pattern

UI = synthetic.UI
CENTRE_CODE = synthetic.ZERO_SKEW_CODE
SKEWS = np.linspace(-20e-12, 20e-12, 16)


@pytest.fixture(scope="module")
def params():
    return parameters.check(synthetic.parameter_set())


def codes(deskew=CENTRE_CODE, vref=25, trim_even=0, trim_odd=0, cal=False, clock_vref=synthetic.CLOCK_VREF_CODE):
    return {"deskew": np.full(PINS, deskew), "vref": np.full(PINS, vref), "trim_even": np.full(PINS, trim_even),
            "trim_odd": np.full(PINS, trim_odd), "cal": cal, "clock_vref": clock_vref}


def tx_bits(array, first_sample, count):
    """Every pin's PRBS7 over the span the window reads, and that span's first bit."""
    first, last = array.bits_needed(first_sample, count)
    index = np.arange(first, last + 1)
    return np.array([pin_pattern(pin, 127)[index % 127] for pin in range(16)], dtype=np.int8), first


def window(array, settings, first_sample, count):
    bits, first = tx_bits(array, first_sample, count)
    return array.decide(settings, bits, first_sample, count, tx_bits_first=first)


def test_noiseless_decisions_are_the_superposed_waveform(params):
    array = PinArray(params, SKEWS, noise_v=0.0, jitter_s=0.0)
    bits, first = tx_bits(array, 100, 64)
    found = array.decide(codes(), bits, 100, 64)
    samples = 100 + np.arange(64)
    print(f"window of 64 samples reads bits {first} to {first + bits.shape[1] - 1}")

    # even and odd of a middle pin and both edge pins, with their neighbours' own skews
    for pin in (0, 7, 15):
        for column, table in ((0, params.sampling.even), (1, params.sampling.odd)):
            moments = table[CENTRE_CODE] + 2 * UI * samples
            volts = pulse.pad_waveform(params, bits[pin], moments - SKEWS[pin], first_bit=first)
            if pin > 0:
                volts += pulse.superpose(params.neighbours[0], bits[pin - 1], moments, UI, first, SKEWS[pin - 1])
            if pin < 15:
                volts += pulse.superpose(params.neighbours[1], bits[pin + 1], moments, UI, first, SKEWS[pin + 1])
            expected = (volts > params.vref_levels[25]).astype(np.int8)
            assert np.array_equal(found[pin, column::2], expected), f"pin {pin}, sampler {column}"

    # the reference reads the forwarded clock, 1 on the even sampler
    assert found[interface.REFERENCE].tolist() == [1, 0] * 64


def test_noiseless_decisions_follow_a_run_above_the_linear_one():
    # runs of two or more settle 20 mV higher, and the fall after them is slower
    victim = synthetic.line_pulse()
    params = parameters.check(synthetic.parameter_set(victim=victim, run=synthetic.lifted_run(victim)))
    array = PinArray(params, SKEWS, noise_v=0.0, jitter_s=0.0)
    linear = PinArray(parameters.check(synthetic.parameter_set(victim=victim)), SKEWS, noise_v=0.0, jitter_s=0.0)
    first = min(array.bits_needed(100, 256)[0], linear.bits_needed(100, 256)[0])
    index = np.arange(first, max(array.bits_needed(100, 256)[1], linear.bits_needed(100, 256)[1]) + 1)
    bits = np.array([pin_pattern(pin, 127)[index % 127] for pin in range(16)], dtype=np.int8)
    found = array.decide(codes(vref=40), bits, 100, 256, tx_bits_first=first)
    moments = params.sampling.even[CENTRE_CODE] + 2 * UI * (100 + np.arange(256))
    for pin in (3, 8):
        volts = pulse.pad_waveform(params, bits[pin], moments - SKEWS[pin], (bits[pin - 1], bits[pin + 1]),
                                   (SKEWS[pin - 1] - SKEWS[pin], SKEWS[pin + 1] - SKEWS[pin]), first_bit=first)
        assert np.array_equal(found[pin, 0::2], (volts > params.vref_levels[40]).astype(np.int8)), f"pin {pin}"

    # and differ from the linear model's where runs cross the reference
    changed = np.count_nonzero(linear.decide(codes(vref=40), bits, 100, 256, tx_bits_first=first) != found)
    print(f"{changed} of {found.size} decisions differ from the linear model's")
    assert changed > 10


def test_record_step_that_does_not_divide_the_ui():
    data = synthetic.parameter_set()
    data["pulse"]["dt_s"] = 0.6e-12
    stretched = parameters.check(data)
    array = PinArray(stretched, np.zeros(16), noise_v=0.0, jitter_s=0.0)
    bits, first = tx_bits(array, 0, 256)
    found = array.decide(codes(), bits, 0, 256)
    moments = stretched.sampling.even[CENTRE_CODE] + 2 * UI * np.arange(256)
    volts = pulse.pad_waveform(stretched, bits[7], moments, (bits[6], bits[8]), first_bit=first)
    margin = volts - stretched.vref_levels[25]
    clear = np.abs(margin) > 0.5e-3
    assert np.array_equal(found[7, 0::2][clear], (margin[clear] > 0).astype(np.int8))
    assert clear.mean() > 0.9


def test_one_window_or_two_give_the_same_bits(params):
    array = PinArray(params, SKEWS, seed=7)
    whole = window(array, codes(), 40, 64)
    split = np.concatenate((window(array, codes(), 40, 32), window(array, codes(), 72, 32)), axis=1)
    assert np.array_equal(whole, split)
    other = window(PinArray(params, SKEWS, seed=8), codes(vref=params.vref_levels.size // 2), 40, 64)
    assert not np.array_equal(whole, other)


def test_windows_in_any_order_give_the_same_bits(params):
    # jump back, overlap, and run past the block of draws made for the first window
    starts = (5000, 40, 72, 5000 + interface.DRAW_BLOCK - 10, 60, 5000 + 3 * interface.DRAW_BLOCK)
    reused = PinArray(params, SKEWS, seed=7)
    for first in starts:
        fresh = window(PinArray(params, SKEWS, seed=7), codes(), first, 64)
        assert np.array_equal(window(reused, codes(), first, 64), fresh), f"window from sample {first}"


def test_noise_is_one_millivolt_rms_and_jitter_moves_decisions(params):
    array = PinArray(params, SKEWS, seed=3)
    counts = window(array, codes(cal=True), 0, 4000).mean(axis=1)
    print(f"ones fraction under CAL at zero offset: {counts.min():.3f} to {counts.max():.3f}")
    assert np.all(np.abs(counts - 0.5) < 0.04)

    # a 1 mV offset leaves 16% ones, a 2 mV one 2%
    trips = np.zeros((PINS, 2))
    trips[:, 0] = 1e-3
    trips[:, 1] = 2e-3
    found = window(PinArray(params, SKEWS, trips_v=trips, seed=3), codes(cal=True), 0, 4000)
    assert found[:, 0::2].mean() == pytest.approx(0.159, abs=0.01)
    assert found[:, 1::2].mean() == pytest.approx(0.023, abs=0.005)


def test_cal_ignores_pattern_and_vref(params):
    array = PinArray(params, SKEWS, seed=5)
    bits, first = tx_bits(array, 0, 64)
    one = array.decide(codes(cal=True, vref=10), bits, 0, 64, tx_bits_first=first)
    other = array.decide(codes(cal=True, vref=50, deskew=3), 1 - bits, 0, 64, tx_bits_first=first)
    assert np.array_equal(one, other)
    assert not np.array_equal(one, array.decide(codes(vref=10), bits, 0, 64, tx_bits_first=first))


def test_sampler_beyond_the_trim_range_never_reaches_half(params):
    trips = np.full((PINS, 2), 10e-3)
    trips[3, 0] = 80e-3
    array = PinArray(params, SKEWS, trips_v=trips, seed=2)
    fractions = []
    for trim in range(-31, 32):
        found = window(array, codes(cal=True, trim_even=trim, trim_odd=trim), 0, 256)
        fractions.append(found[:, 0::2].mean(axis=1))
    fractions = np.array(fractions)
    print(f"pin 3 even: highest ones fraction {fractions[:, 3].max():.3f} over every trim")
    assert fractions[:, 3].max() < 0.5
    assert fractions[:, 4].max() > 0.9 and fractions[:, 4].min() < 0.1

    # the normal sampler crosses one half where trip + trim x step is zero
    assert np.argmin(np.abs(fractions[:, 4] - 0.5)) - 31 == -5
    assert fractions[0, 4] > 0.9 and fractions[-1, 4] < 0.1


@pytest.mark.parametrize("step", [2e-3, -2e-3])
def test_trim_moves_the_threshold_with_the_sign_of_its_step(step):
    params = parameters.check(synthetic.parameter_set(trim_step=(step, step)))
    array = PinArray(params, SKEWS, seed=4)
    low = window(array, codes(cal=True, trim_even=3, trim_odd=3), 0, 500).mean()
    high = window(array, codes(cal=True, trim_even=-3, trim_odd=-3), 0, 500).mean()

    # a positive step raises the trip point, so fewer ones
    assert (low, high) == ((0.0, 1.0) if step > 0 else (1.0, 0.0))

    # two trim steps of 2 mV are one ladder step of 4 mV
    still = PinArray(params, SKEWS, noise_v=0.0, jitter_s=0.0)
    trimmed = window(still, codes(vref=24, trim_even=round(4e-3 / step), trim_odd=round(4e-3 / step)), 0, 64)
    assert np.array_equal(trimmed, window(still, codes(vref=25), 0, 64))
    assert not np.array_equal(trimmed, window(still, codes(vref=23), 0, 64))


def test_a_late_pin_is_sampled_late(params):
    late = SKEWS.copy()
    late[6] += 2 * synthetic.CODE_STEP

    # sample near the eye's late edge, where a few ps change the decisions
    edge = CENTRE_CODE + 12
    reference = window(PinArray(params, SKEWS, noise_v=0.0, jitter_s=0.0), codes(deskew=edge), 0, 256)
    skewed = PinArray(params, late, noise_v=0.0, jitter_s=0.0)
    moved = codes(deskew=edge)
    moved["deskew"][6] += 2
    wrong = codes(deskew=edge)
    wrong["deskew"][6] -= 2
    assert np.array_equal(window(skewed, moved, 0, 256)[6], reference[6])
    assert not np.array_equal(window(skewed, wrong, 0, 256)[6], reference[6])
    assert not np.array_equal(window(skewed, codes(deskew=edge), 0, 256)[6], reference[6])


def test_clock_receiver_offset_acts_as_a_clock_vref_change(params):
    offset = 2 * params.clock_receiver.volts_per_code
    shifted = window(PinArray(params, SKEWS, clock_offset_v=offset, noise_v=0.0, jitter_s=0.0), codes(), 0, 128)
    raised = window(PinArray(params, SKEWS, noise_v=0.0, jitter_s=0.0),
                    codes(clock_vref=synthetic.CLOCK_VREF_CODE + 2), 0, 128)
    assert np.array_equal(shifted, raised)

    # the rising edge moves late, the falling edge early, also beyond the measured codes
    for code in (synthetic.CLOCK_VREF_CODE + 2, 40):
        steps = code - synthetic.CLOCK_VREF_CODE
        assert sampling.clock_shift(params, "even", code) == pytest.approx(steps * synthetic.EDGE_SHIFT_PER_CODE)
        assert sampling.clock_shift(params, "odd", code) == pytest.approx(-steps * synthetic.EDGE_SHIFT_PER_CODE)


def test_trim_register_codes():
    assert sampling.signed_trim(0b100101) == -5
    assert sampling.signed_trim(0b000101) == 5
    assert sampling.signed_trim(32) == 0
    assert sampling.trim_register(-5) == 0b100101
    every = np.arange(-31, 32)
    assert np.array_equal(sampling.signed_trim(sampling.trim_register(every)), every)
    with pytest.raises(ValueError):
        sampling.trim_register(32)


def test_short_bits_and_bad_codes_raise(params):
    array = PinArray(params, SKEWS)
    bits, first = tx_bits(array, 10, 16)
    with pytest.raises(ValueError, match="tx_bits cover"):
        array.decide(codes(), bits[:, 1:], 10, 16, tx_bits_first=first + 1)
    with pytest.raises(ValueError, match="tx_bits cover"):
        array.decide(codes(), bits[:, :-1], 10, 16, tx_bits_first=first)
    for key, value in (("trim_even", 32), ("deskew", 64), ("vref", -1)):
        settings = codes()
        settings[key] = np.full(PINS, value)
        with pytest.raises(ValueError, match=key):
            array.decide(settings, bits, 10, 16, tx_bits_first=first)
    with pytest.raises(ValueError, match="deskew"):
        array.decide({**codes(), "deskew": np.full(16, 3)}, bits, 10, 16, tx_bits_first=first)
    with pytest.raises(ValueError, match="skews_s"):
        PinArray(params, SKEWS[:15])
    with pytest.raises(ValueError, match="trips_v"):
        PinArray(params, SKEWS, trips_v=np.zeros((16, 2)))


def test_bits_needed_moves_two_bits_a_sample(params):
    array = PinArray(params, SKEWS)
    first, last = array.bits_needed(0, 64)
    later = array.bits_needed(10, 64)
    assert later == (first + 20, last + 20)
    assert last - first > 2 * 64


def test_a_window_of_every_pin_takes_about_a_millisecond(params):
    array = PinArray(params, SKEWS)
    bits, first = tx_bits(array, 500, 64)
    settings = codes()
    array.decide(settings, bits, 500, 64, tx_bits_first=first)
    calls = 200
    started = time.perf_counter()
    for _ in range(calls):
        array.decide(settings, bits, 500, 64, tx_bits_first=first)
    spent = (time.perf_counter() - started) / calls
    print(f"decide() for {PINS} pins and 64 samples: {spent * 1e3:.2f} ms")
    assert spent < 5e-3


def receiver_set(rise_per_code, fall_per_code, base_s):
    data = synthetic.parameter_set()
    receiver = data["clock_receiver"]
    steps = np.array(receiver["codes"]) - synthetic.CLOCK_VREF_CODE
    receiver.update({"rise_shift_s": (rise_per_code * steps).tolist(), "fall_shift_s": (fall_per_code * steps).tolist(),
                     "spine_duty_cycle_error_s": base_s})
    return parameters.check(data)


def test_spine_duty_cycle_error_follows_the_fall_less_the_rise():
    params = receiver_set(0.5e-12, -1.5e-12, 2e-12)
    code = synthetic.CLOCK_VREF_CODE
    print("spine duty-cycle error at codes 22 to 26:",
          [round(float(sampling.spine_duty_cycle_error(params, step)) * 1e12, 3) for step in range(code - 2, code + 3)])

    # high time 2 ps long at the reference code, 2 ps shorter a code higher
    assert sampling.spine_duty_cycle_error(params, code) == pytest.approx(2e-12, abs=1e-15)
    assert sampling.spine_duty_cycle_error(params, code + 2) == pytest.approx(-2e-12, abs=1e-15)
    assert sampling.spine_duty_cycle_error(params, code - 1) == pytest.approx(4e-12, abs=1e-15)

    # a receiver offset acts as a clock_vref change
    offset = 2 * params.clock_receiver.volts_per_code
    assert sampling.spine_duty_cycle_error(params, code, offset) == pytest.approx(-2e-12, abs=1e-15)


def test_detector_reads_the_longer_phase_with_its_own_error():
    params = receiver_set(0.5e-12, -1.5e-12, 2e-12)
    code = synthetic.CLOCK_VREF_CODE
    plain = PinArray(params, SKEWS)
    assert [plain.duty_high(step) for step in (code, code + 1, code + 2)] == [True, False, False]

    # the error is added to the spine's: +1.5 ps holds code 25 high, -2.5 ps turns code 24 low
    assert PinArray(params, SKEWS, detector_error_s=1.5e-12).duty_high(code + 1)
    assert not PinArray(params, SKEWS, detector_error_s=-2.5e-12).duty_high(code)

    # an offset that lengthens the low phase turns the reading low
    assert not PinArray(params, SKEWS, clock_offset_v=2 * params.clock_receiver.volts_per_code).duty_high(code)
    assert PinArray(params, SKEWS, clock_offset_v=-2 * params.clock_receiver.volts_per_code).duty_high(code + 2)


@pytest.mark.parametrize("error", [float("nan"), float("inf")])
def test_a_garbled_detector_error_is_refused(params, error):
    with pytest.raises(ValueError, match="detector_error_s"):
        PinArray(params, SKEWS, detector_error_s=error)


@pytest.mark.parametrize("code", [-1, 64, 24.5])
def test_the_detector_refuses_a_code_out_of_range(params, code):
    with pytest.raises(ValueError, match="clock_vref"):
        PinArray(params, SKEWS).duty_high(code)
