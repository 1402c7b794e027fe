"""Statistical eye and contour tests"""

import time

import numpy as np
import pytest
from scipy.special import ndtri

from haglane.model import interface, parameters, pulse, stateye, synthetic

UI = synthetic.UI
TIME = synthetic.time_axis()
QUIET = np.zeros(TIME.size)
AMPLITUDE = 0.2
NOISE = 1e-3
JITTER = 1e-12

# the model's own tail, with the 0.5 prior of each bit value, and the round figure of the budget
EXACT_Q = -ndtri(2 * stateye.TARGET_BER)
BUDGET_Q = 8.22


def rectangle(amplitude=AMPLITUDE, start=0.0, width=UI):
    return np.where((TIME >= start) & (TIME < start + width), amplitude, 0.0)


def plateau(peak, centre, half_width, edge=2e-12):
    """A spike flat within half_width of its centre, with linear edges."""
    return peak * np.clip((half_width + edge - np.abs(TIME - centre)) / edge, 0, 1)


def synthetic_params(victim=None, neighbour_a=QUIET, neighbour_b=QUIET, **options):
    victim = rectangle() if victim is None else victim
    return parameters.check(synthetic.parameter_set(victim=victim, neighbour_a=neighbour_a, neighbour_b=neighbour_b,
                                                    **options))


@pytest.fixture(scope="module")
def rectangle_params():
    return synthetic_params()


def middle(params):
    return pulse.centre(params.victim)


def test_jitter_weights_are_a_normal_distribution():
    weights = stateye.jitter_weights(JITTER, 0.125e-12)
    offsets = 0.125e-12 * (np.arange(weights.size) - weights.size // 2)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert float(weights @ offsets ** 2) == pytest.approx(JITTER ** 2 + 0.125e-12 ** 2 / 6, rel=1e-6)
    assert np.all(weights >= 0) and np.array_equal(weights, weights[::-1])
    assert stateye.jitter_weights(0.0, 0.125e-12).tolist() == [1.0]


def test_single_cursor_height_loses_twice_the_noise_tail(rectangle_params):
    found = stateye.contour(rectangle_params, middle(rectangle_params), AMPLITUDE / 2)
    loss = AMPLITUDE - found.height
    print(f"single cursor: height {found.height * 1e3:.3f} mV, loss {loss * 1e3:.3f} mV")
    assert loss == pytest.approx(2 * BUDGET_Q * NOISE, abs=0.2e-3)
    assert loss == pytest.approx(2 * EXACT_Q * NOISE, abs=0.02e-3)
    assert found.high - found.low == pytest.approx(found.height, abs=1e-6)


def test_height_loss_scales_with_the_noise(rectangle_params):
    found = stateye.contour(rectangle_params, middle(rectangle_params), AMPLITUDE / 2, noise_v=2 * NOISE)
    assert AMPLITUDE - found.height == pytest.approx(4 * EXACT_Q * NOISE, abs=0.04e-3)


def test_jitter_alone_narrows_a_vertical_edged_eye(rectangle_params):
    phase = middle(rectangle_params)
    still = stateye.contour(rectangle_params, phase, AMPLITUDE / 2, jitter_s=0.0)
    jittered = stateye.contour(rectangle_params, phase, AMPLITUDE / 2)
    doubled = stateye.contour(rectangle_params, phase, AMPLITUDE / 2, jitter_s=2 * JITTER)
    print(f"width {still.width * 1e12:.3f} ps still, {jittered.width * 1e12:.3f} ps with 1 ps rms jitter")
    assert still.width == pytest.approx(UI, abs=0.05e-12)
    assert UI - jittered.width == pytest.approx(2 * BUDGET_Q * JITTER, abs=0.2e-12)
    assert UI - jittered.width == pytest.approx(2 * EXACT_Q * JITTER, abs=0.06e-12)
    assert UI - doubled.width == pytest.approx(4 * EXACT_Q * JITTER, abs=0.12e-12)


def test_point_outside_the_contour_gives_zero(rectangle_params):
    phase = middle(rectangle_params)
    for point in ((phase, AMPLITUDE - 5e-3), (phase + 0.45 * UI, AMPLITUDE / 2)):
        found = stateye.contour(rectangle_params, *point)
        assert found.height == 0.0 and found.width == 0.0


def test_off_centre_point_reports_the_nearer_edge(rectangle_params):
    phase = middle(rectangle_params)
    found = stateye.contour(rectangle_params, phase + 5e-12, AMPLITUDE / 2 + 20e-3)
    centred = stateye.contour(rectangle_params, phase, AMPLITUDE / 2)
    assert found.height == pytest.approx(centred.height - 40e-3, abs=1e-5)
    assert found.width == pytest.approx(centred.width - 10e-12, abs=0.05e-12)


@pytest.mark.parametrize("shift, lost", [(0.0, True), (UI / 2, False), (UI, True)])
def test_crosstalk_spike_costs_its_size_only_on_a_sample(shift, lost):
    spike = 0.02
    quiet = synthetic_params()
    phase = middle(quiet)
    loud = synthetic_params(neighbour_a=plateau(spike, phase + shift, 12e-12))
    base = stateye.contour(quiet, phase, AMPLITUDE / 2).height
    found = stateye.contour(loud, phase, (AMPLITUDE + spike) / 2 if lost else AMPLITUDE / 2).height
    print(f"spike {shift * 1e12:.2f} ps from the sample: height {found * 1e3:.3f} mV against {base * 1e3:.3f} mV")
    if not lost:
        assert found == pytest.approx(base, abs=0.02e-3)
        return

    # the spike comes with half the neighbour's bits, so its tail is half as likely
    assert found == pytest.approx(base - spike, abs=0.2e-3)
    halved = -ndtri(4 * stateye.TARGET_BER)
    assert found == pytest.approx(base - spike + 2 * (EXACT_Q - halved) * NOISE, abs=0.02e-3)


@pytest.mark.parametrize("sizes", [(0.02, 0.01), (0.01, 0.02)])
@pytest.mark.parametrize("planted", [(15e-12, -25e-12), (-25e-12, 15e-12)])
def test_worst_offsets_are_found_for_each_neighbour(sizes, planted):
    quiet = synthetic_params()
    phase = middle(quiet)

    # a neighbour arriving o late puts a spike at time tau on the sample when o = phase - tau
    spikes = [plateau(size, phase - offset, 1e-12) for size, offset in zip(sizes, planted)]
    loud = synthetic_params(neighbour_a=spikes[0], neighbour_b=spikes[1])
    threshold = AMPLITUDE / 2
    height, height_offsets, width, width_offsets = stateye.worst_contour(loud, phase, threshold)
    best = stateye.contour(loud, phase, threshold, offsets_s=(0.0, 0.0)).height
    print(f"planted {planted}, found {height_offsets}, height {height * 1e3:.2f} mV")
    assert height_offsets == pytest.approx(planted, abs=1e-15)

    # both spikes lift the zeros, and the threshold stays put
    assert best - height == pytest.approx(2 * sum(sizes), abs=0.5e-3)
    assert width <= stateye.contour(loud, phase, threshold, offsets_s=(0.0, 0.0)).width
    assert all(offset in stateye.OFFSETS_S for offset in width_offsets)


def test_given_offsets_are_used_as_given():
    quiet = synthetic_params()
    phase = middle(quiet)
    loud = synthetic_params(neighbour_a=plateau(0.02, phase - 15e-12, 1e-12))
    _, offsets, _, _ = stateye.worst_contour(loud, phase, AMPLITUDE / 2, offsets_s=([17e-12], [-23e-12]))
    assert offsets == (17e-12, -23e-12)
    with pytest.raises(ValueError):
        stateye.worst_contour(loud, phase, AMPLITUDE / 2, offsets_s=[[0.0, np.nan], [0.0]])


def test_ber_map_is_the_ber_and_symmetric(rectangle_params):
    phase = middle(rectangle_params)
    phases = phase + 0.5e-12 * np.arange(-70, 71)
    thresholds = np.linspace(0.0, AMPLITUDE, 41)
    rates = stateye.ber_map(rectangle_params, phases, thresholds)
    assert rates.shape == (41, 141)
    assert rates[20, 70] == pytest.approx(stateye.ber(rectangle_params, phase, AMPLITUDE / 2), abs=1e-300)
    assert rates[20, 70] < 1e-100
    edge = stateye.ber(rectangle_params, phases[10], AMPLITUDE / 2, step_s=stateye.MAP_STEP_S)
    assert rates[20, 10] == pytest.approx(edge, rel=1e-9)
    assert np.allclose(rates, rates[::-1, ::-1], rtol=1e-6, atol=1e-300)
    assert rates[0, 70] == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(ValueError):
        stateye.ber_map(rectangle_params, phases[[0, 1, 3]], thresholds)


def test_trained_point_follows_the_codes():
    params = synthetic_params(trim_step=(2e-3, -2e-3), trip=(5e-3, -3e-3))
    phase, threshold = stateye.trained_point(params, "even", synthetic.ZERO_SKEW_CODE, 25, 3)
    assert phase == pytest.approx(middle(params), abs=1e-15)
    assert threshold == pytest.approx(0.1 + 5e-3 + 6e-3)
    assert stateye.trained_point(params, "odd", synthetic.ZERO_SKEW_CODE, 25, 3)[1] == pytest.approx(0.1 - 9e-3)

    # a later code, a higher clock reference and a late pin
    later, _ = stateye.trained_point(params, "even", synthetic.ZERO_SKEW_CODE + 2, 25, 0)
    assert later - phase == pytest.approx(2 * synthetic.CODE_STEP)
    raised, _ = stateye.trained_point(params, "even", synthetic.ZERO_SKEW_CODE, 25, 0, clock_vref=26)
    assert raised - phase == pytest.approx(2 * synthetic.EDGE_SHIFT_PER_CODE)
    odd, _ = stateye.trained_point(params, "odd", synthetic.ZERO_SKEW_CODE, 25, 0, clock_vref=26)
    assert odd - phase == pytest.approx(-2 * synthetic.EDGE_SHIFT_PER_CODE)
    skewed, _ = stateye.trained_point(params, "even", synthetic.ZERO_SKEW_CODE, 25, 0, skew_s=5e-12)
    assert skewed - phase == pytest.approx(-5e-12)


@pytest.mark.parametrize("worse", ["even", "odd"])
def test_figures_take_the_worse_sampler_and_state_their_assumptions(worse):
    params = synthetic_params(trip=(12e-3, 0.0) if worse == "even" else (0.0, 12e-3))
    figures = stateye.contour_figures(params, synthetic.ZERO_SKEW_CODE, 25, 0, 0, offsets_s=[0.0])
    print(stateye.figure_lines(figures), end="")
    better = "odd" if worse == "even" else "even"
    assert figures["contour_height_mv"] == figures[f"contour_height_{worse}_mv"]
    assert figures[f"contour_height_{better}_mv"] - figures["contour_height_mv"] == pytest.approx(24.0, abs=0.05)
    assert figures["noise_mv"] == 1.0 and figures["jitter_ps"] == 1.0 and figures["contour_ber"] == 1e-16
    assert all(isinstance(value, (int, float)) for value in figures.values())
    assert "contour_width_ui = " in stateye.figure_lines(figures)


@pytest.mark.parametrize("late", ["even", "odd"])
def test_width_takes_the_sampler_further_from_the_centre(late):
    data = synthetic.parameter_set(victim=rectangle(), neighbour_a=QUIET, neighbour_b=QUIET)
    data["sampling"][f"{late}_s"] = (np.array(data["sampling"][f"{late}_s"]) + 5e-12).tolist()
    figures = stateye.contour_figures(parameters.check(data), synthetic.ZERO_SKEW_CODE, 25, 0, 0, offsets_s=[0.0])
    other = "odd" if late == "even" else "even"
    assert figures["contour_width_ui"] == figures[f"contour_width_{late}_ui"]
    narrower = (figures[f"contour_width_{other}_ui"] - figures["contour_width_ui"]) * UI
    assert narrower == pytest.approx(10e-12, abs=0.1e-12)
    assert figures[f"sample_phase_{late}_ps"] == pytest.approx(5.0)


def test_contour_figures_of_a_lane_like_pin_in_time():
    params = parameters.check(synthetic.parameter_set())
    started = time.process_time()
    figures = stateye.contour_figures(params, synthetic.ZERO_SKEW_CODE, 25, 0, 0)
    spent = time.process_time() - started
    print(stateye.figure_lines(figures), end="")
    print(f"contour figures took {spent:.2f} s of CPU")
    assert 0 < figures["contour_height_mv"] < 200 and 0 < figures["contour_width_ui"] < 1
    assert spent < 10


@pytest.mark.parametrize("vref, tolerance, lift", [(20, 0.05, 0.0), (25, 0.2, 0.0), (20, 0.05, 0.02)])
def test_statistical_eye_agrees_with_pin_decisions_on_random_data(vref, tolerance, lift):
    victim = synthetic.line_pulse()
    params = parameters.check(synthetic.parameter_set(victim=victim, run=synthetic.lifted_run(victim, lift)))
    code = synthetic.ZERO_SKEW_CODE - 9
    phase = middle(params) - 9 * synthetic.CODE_STEP

    # even pins arrive on time and their neighbours 10 ps late
    skews = np.where(np.arange(16) % 2, 10e-12, 0.0)
    array = interface.PinArray(params, skews, seed=11)
    settings = {"deskew": np.full(17, code), "vref": np.full(17, vref), "trim_even": np.zeros(17, int),
                "trim_odd": np.zeros(17, int), "cal": False, "clock_vref": synthetic.CLOCK_VREF_CODE}
    generator = np.random.default_rng(5)
    errors = decisions = 0
    for first in range(0, 20000, 1000):
        first_bit, last_bit = array.bits_needed(first, 1000)
        bits = generator.integers(0, 2, (16, last_bit - first_bit + 1)).astype(np.int8)
        found = array.decide(settings, bits, first, 1000, tx_bits_first=first_bit)

        # sample m of the even sampler falls on bit 2m + 2 at the zero-skew code
        sent = 2 * (first + np.arange(1000)) + 2 - first_bit
        for pin in range(2, 14, 2):
            errors += np.count_nonzero(found[pin, 0::2] != bits[pin, sent])
            errors += np.count_nonzero(found[pin, 1::2] != bits[pin, sent + 1])
            decisions += 2000
    expected = stateye.ber(params, phase, params.vref_levels[vref], offsets_s=(10e-12, 10e-12))
    print(f"vref {vref}: {errors} errors in {decisions} decisions, {errors / decisions:.3g} against {expected:.3g}")
    assert errors / decisions == pytest.approx(expected, rel=tolerance)
