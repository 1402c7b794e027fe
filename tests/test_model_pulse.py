"""Model pulse record and density tests"""

import numpy as np
import pytest

from haglane.eye import sequence_eye
from haglane.model import densities, parameters, pulse, runs, synthetic
from haglane.model.pulse import Record
from haglane.prbs import prbs7
from haglane.stimulus import pin_pattern

UI = synthetic.UI
TIME = synthetic.time_axis()
QUIET = np.zeros(TIME.size)


def rectangle(amplitude, start=0.0, width=UI):
    return np.where((TIME >= start) & (TIME < start + width), amplitude, 0.0)


def triangle(peak, centre, half_width=2e-12):
    return peak * np.clip(1 - np.abs(TIME - centre) / half_width, 0, None)


def synthetic_params(victim, neighbour_a=QUIET, neighbour_b=QUIET, low=0.0):
    return parameters.check(synthetic.parameter_set(victim=victim, neighbour_a=neighbour_a, neighbour_b=neighbour_b,
                                                    low=low))


def test_record_values_between_samples_and_outside():
    record = Record(-1e-12, 0.5e-12, np.array([0.0, 0.2, 0.4, 0.1]))
    found = pulse.value_at(record, np.array([-2e-12, -0.75e-12, 0.25e-12, 0.5e-12, 0.6e-12]))
    assert np.allclose(found, [0.0, 0.1, 0.25, 0.1, 0.0])
    assert pulse.shifted(record, 1e-12).start == pytest.approx(0.0)


def test_cursors_follow_the_arrival_offset():
    record = Record(TIME[0], TIME[1] - TIME[0], triangle(0.02, 40e-12))
    assert pulse.cursors(record, UI, 40e-12).values[pulse.cursors(record, UI, 40e-12).main] == pytest.approx(0.02)

    # a late neighbour is seen later, on the next UI
    late = pulse.cursors(record, UI, 40e-12 + UI + 5e-12, offset=5e-12)
    assert late.values[late.main - 1] == pytest.approx(0.02)
    assert late.values[late.main] == pytest.approx(0.0)


def test_pad_waveform_superposes_victim_and_neighbours():
    params = synthetic_params(triangle(0.2, 40e-12), neighbour_a=triangle(0.01, 40e-12),
                              neighbour_b=triangle(-0.03, 40e-12), low=0.05)
    times = 40e-12 + UI * np.arange(4)
    volts = pulse.pad_waveform(params, [1, 0, 1, 1], times, ([0, 1, 0, 0], [0, 0, 0, 1]), offsets_s=(0.0, 0.0))
    assert np.allclose(volts, [0.25, 0.06, 0.25, 0.22])

    # a neighbour 3 ps late peaks 3 ps later
    volts = pulse.pad_waveform(params, [0, 0], 40e-12 + np.array([0, 3e-12]), ([1, 0], None), (3e-12, 0.0))
    assert volts[1] == pytest.approx(0.06) and volts[0] < volts[1]


def test_rectangular_pulse_gives_its_amplitude_and_one_ui():
    params = synthetic_params(rectangle(0.2), low=0.03)
    found = pulse.pad_eye(params, prbs7(127))
    print(f"rectangle: {found.height * 1e3:.3f} mV, {found.width:.4f} UI")
    assert found.height == pytest.approx(0.2, abs=1e-9)
    assert found.width == pytest.approx(1.0, abs=1e-6)
    assert found.threshold == pytest.approx(0.13, abs=1e-3)


def test_pad_eye_loses_a_neighbour_on_the_sample():
    params = synthetic_params(rectangle(0.2), neighbour_a=rectangle(0.02))
    bits = pin_pattern(0, 127)
    quiet = pulse.pad_eye(params, bits)
    loud = pulse.pad_eye(params, bits, (pin_pattern(-1, 127), None), (0.0, 0.0))
    assert loud.height == pytest.approx(quiet.height - 0.02, abs=1e-6)
    assert loud.width == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("offset", [0.0, UI / 2])
def test_pad_eye_centres_away_from_a_late_neighbour(offset):
    params = synthetic_params(rectangle(0.2), neighbour_b=rectangle(0.02, width=UI / 2))
    found = pulse.pad_eye(params, pin_pattern(0, 127), (None, pin_pattern(1, 127)), (0.0, offset))
    clear = offset + 0.75 * UI
    assert found.height == pytest.approx(0.2, abs=1e-6)
    assert (found.phase - clear + UI / 2) % UI - UI / 2 == pytest.approx(0.0, abs=1e-12)


def test_pad_eye_of_the_synthetic_lane_is_open_and_short_of_ideal():
    params = parameters.check(synthetic.parameter_set())
    found = pulse.pad_eye(params, pin_pattern(0, 127), (pin_pattern(-1, 127), pin_pattern(1, 127)),
                          (17e-12, -23e-12))
    print(f"synthetic lane pad eye: {found.height * 1e3:.1f} mV, {found.width:.3f} UI")
    assert 0.05 < found.height < 0.2 and 0.5 < found.width < 1.0


def test_random_bits_density_of_two_cursors():
    found = densities.random_bits([0.01, -0.004], step=1e-4)
    assert found.mass.sum() == pytest.approx(1.0)
    support = found.values[found.mass > 0]
    assert np.allclose(support, [-0.004, 0.0, 0.006, 0.01])
    assert np.allclose(found.mass[found.mass > 0], 0.25)


def test_many_small_cursors_keep_their_extremes():
    values = np.full(30, 0.07e-3)
    found = densities.random_bits(np.concatenate((values, -values[:10])), step=0.1e-3)
    support = found.values[found.mass > 0]
    assert support.max() == pytest.approx(30 * 0.07e-3, abs=0.05e-3)
    assert support.min() == pytest.approx(-10 * 0.07e-3, abs=0.05e-3)
    assert float(found.mass @ found.values) == pytest.approx(20 * 0.07e-3 / 2, abs=0.05e-3)


def linear_responses(values):
    record = Record(TIME[0], TIME[1] - TIME[0], values)
    run = Record(TIME[0], TIME[1] - TIME[0], synthetic.linear_run(values))
    return record, runs.responses(record, run, synthetic.RUN_LENGTH, UI)


def test_victim_and_crosstalk_densities():
    record, responses = linear_responses(np.interp(TIME, 30e-12 + UI * np.arange(-1, 4), [0, 0.02, 0.15, 0.03, 0]))
    ones, zeros = densities.victim(responses, UI, 30e-12 + UI)
    for density, lift in ((ones, 0.15), (zeros, 0.0)):
        held = density.mass > 1e-9
        assert density.values[held] == pytest.approx(lift + np.array([0, 0.02, 0.03, 0.05]), abs=1e-9)
        assert density.mass[held] == pytest.approx([0.25] * 4)

    # the neighbour's main sits on the sample
    crosstalk = densities.crosstalk(record, UI, 30e-12 + UI + 4e-12, offset=4e-12)
    assert crosstalk.values[crosstalk.mass > 0].max() == pytest.approx(0.2, abs=1e-4)
    both = densities.combined(zeros, crosstalk)
    assert both.mass.sum() == pytest.approx(1.0)
    assert both.values[both.mass > 0].max() == pytest.approx(0.25, abs=1e-4)
    means = [float(density.mass @ density.values) for density in (zeros, crosstalk, both)]
    assert means[2] == pytest.approx(means[0] + means[1])


# runs of ones

def test_falls_mark_the_first_zero_after_a_lone_one_and_after_longer_runs():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0])
    lone, longer = runs.falls(bits)
    assert np.flatnonzero(lone).tolist() == [1, 7]
    assert np.flatnonzero(longer).tolist() == [5, 11]

    # repeating, the last bit comes before the first
    lone, longer = runs.falls(np.array([0, 1, 1, 0, 1]), periodic=True)
    assert np.flatnonzero(lone).tolist() == [0]
    assert np.flatnonzero(longer).tolist() == [3]


def test_a_linear_run_reproduces_the_single_pulse_model_exactly():
    params = synthetic_params(synthetic.line_pulse(), low=0.02)
    responses = runs.of(params)
    assert np.allclose(responses.pulse.values[:params.victim.values.size], params.victim.values, rtol=0, atol=1e-15)
    assert np.abs(responses.pulse.values[params.victim.values.size:]).max() < 1e-15
    assert np.abs(responses.lone_fall.values).max() < 1e-15
    assert np.abs(responses.run_fall.values).max() < 1e-15

    # waveform and eye as the pulse superposed
    bits = pin_pattern(0, 127)
    times = 40e-12 + 0.25e-12 * np.arange(4000)
    expected = params.low + pulse.superpose(params.victim, bits, times, UI)
    assert np.allclose(pulse.pad_waveform(params, bits, times), expected, rtol=0, atol=1e-15)
    found = pulse.pad_eye(params, bits)
    middle = pulse.centre(params.victim)
    linear = sequence_eye((params.victim.time, params.victim.values), bits, UI,
                          np.linspace(middle - UI, middle + UI, pulse.PAD_EYE_PHASES))
    assert (found.height, found.width * UI, found.phase) == pytest.approx(
        (linear.height, linear.width, linear.phase), rel=0, abs=1e-15)


def rectangle_run(lone, run):
    """A lone one of one level and a run of RUN_LENGTH ones of another, both rectangular."""
    return synthetic_params(rectangle(lone), low=0.01) if run is None else parameters.check(
        synthetic.parameter_set(victim=rectangle(lone), neighbour_a=QUIET, neighbour_b=QUIET, low=0.01,
                                run=np.concatenate((rectangle(run, width=synthetic.RUN_LENGTH * UI),
                                                    np.zeros(2 * round(UI / (TIME[1] - TIME[0])))))))


def test_a_run_with_a_known_level_gives_it_to_every_run_of_two_or_more():
    params = rectangle_run(0.15, 0.2)
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0]
    volts = pulse.pad_waveform(params, bits, UI * (np.arange(len(bits)) + 0.5))
    expected = 0.01 + np.where(np.array(bits) == 1, 0.2, 0.0)
    expected[2] = 0.16
    print("levels (mV):", np.round(volts * 1e3, 3).tolist())
    assert np.allclose(volts, expected, rtol=0, atol=1e-12)

    # the single-pulse model would hold every run at the lone one's level
    assert pulse.pad_waveform(rectangle_run(0.15, None), bits, UI * 12.5) == pytest.approx(0.16)


@pytest.mark.parametrize("lone, run", [(0.15, 0.2), (0.2, 0.15)])
def test_pad_eye_takes_the_lower_of_a_lone_one_and_a_run(lone, run):
    found = pulse.pad_eye(rectangle_run(lone, run), prbs7(127))
    assert found.height == pytest.approx(0.15, abs=1e-9)
    assert found.width == pytest.approx(1.0, abs=0.02)


def test_random_data_sees_a_lone_one_in_a_quarter_of_its_ones():
    params = rectangle_run(0.15, 0.2)
    ones, zeros = densities.victim(runs.of(params), UI, UI / 2)
    assert ones.values[ones.mass > 1e-12] == pytest.approx([0.15, 0.2], abs=1e-9)
    assert ones.mass[ones.mass > 1e-12] == pytest.approx([0.25, 0.75])
    assert zeros.values[zeros.mass > 1e-12] == pytest.approx([0.0], abs=1e-9)


def test_random_data_through_a_linear_run_gives_the_pulse_density():
    params = synthetic_params(synthetic.line_pulse())
    phase = pulse.centre(params.victim) + 7e-12
    ones, zeros = densities.victim(runs.of(params), UI, phase)
    found = pulse.cursors(params.victim, UI, phase)
    main = found.values[found.main]
    others = densities.random_bits(np.delete(found.values, found.main))
    for density, lift in ((ones, main), (zeros, 0.0)):
        assert float(density.mass @ density.values) == pytest.approx(float(others.mass @ others.values) + lift,
                                                                      abs=densities.BIN_V / 2)
        support = density.values[density.mass > 1e-30]
        expected = others.values[others.mass > 1e-30] + lift
        # each level may spread to the next bin, on top of the half bin of the cursors' own grid
        assert support.min() == pytest.approx(expected.min(), abs=1.5 * densities.BIN_V)
        assert support.max() == pytest.approx(expected.max(), abs=1.5 * densities.BIN_V)


def test_a_run_record_on_another_axis_or_too_short_fails():
    params = synthetic_params(synthetic.line_pulse())
    with pytest.raises(ValueError, match="starts at"):
        runs.responses(params.victim, pulse.shifted(params.victim_run, 1e-12), 3, UI)
    with pytest.raises(ValueError, match="fewer than"):
        runs.responses(params.victim, params.victim_run._replace(values=params.victim_run.values[:400]), 3, UI)
