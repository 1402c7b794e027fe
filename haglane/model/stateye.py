"""Statistical eye, bit error rate and the 1e-16 contour"""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc

from haglane.model import densities, pulse, runs, sampling
from haglane.model.parameters import SAMPLERS

NOISE_V = 1e-3
JITTER_S = 1e-12
TARGET_BER = 1e-16
OFFSETS_S = 1e-12 * np.arange(-40, 41, 5)
PHASE_STEP_S = 0.125e-12
SEARCH_STEP_S = 0.5e-12
MAP_STEP_S = 0.25e-12
JITTER_REACH = 10
SMALLEST_MASS = 1e-40
FLOOR = 1e-300
ROOT_TOLERANCE_V = 1e-9
HEIGHT_TIE_V = 1e-6
WIDTH_TIE_S = 1e-14


class Contour(NamedTuple):
    """The 1e-16 contour through one point of the eye, all zero when the point lies outside it."""

    height: float
    """Twice the smaller distance from the point's threshold to the contour at its phase (V)."""
    width: float
    """Twice the smaller distance from the point's phase to the contour at its threshold (s)."""
    low: float
    """Contour's lower threshold at the point's phase (V)."""
    high: float
    """Contour's upper threshold at the point's phase (V)."""
    early: float
    """Contour's earlier phase at the point's threshold (s)."""
    late: float
    """Contour's later phase at the point's threshold (s)."""


def _tail(z):
    return 0.5 * erfc(z / math.sqrt(2.0))


def _ramp_mean(shift):
    """E[(u - shift)+] of a standard normal u, for shift >= 0."""
    return np.exp(-0.5 * shift ** 2) / math.sqrt(2 * math.pi) - shift * _tail(shift)


def jitter_weights(jitter_s, step):
    """Weights at multiples of step that apply Gaussian jitter to a bit error rate given every step.

    The rate between grid points is taken as linear, and the weights convolve that
    piecewise-linear rate with the Gaussian exactly, out to JITTER_REACH sigma.
    """
    if jitter_s < 0 or not step > 0:
        raise ValueError(f"jitter {jitter_s!r} must not be negative and the step {step!r} must be positive")
    if jitter_s == 0:
        return np.ones(1)
    reach = int(np.ceil(JITTER_REACH * jitter_s / step))
    ratio = step / jitter_s
    centres = ratio * np.arange(1, reach + 1)
    side = (_ramp_mean(centres - ratio) - 2 * _ramp_mean(centres) + _ramp_mean(centres + ratio)) / ratio
    middle = (ratio + 2 * _ramp_mean(ratio) - 2 * _ramp_mean(0.0)) / ratio
    return np.concatenate((side[::-1], [middle], side))


def _noise(noise_v):
    if not noise_v > 0:
        raise ValueError(f"noise must be positive, not {noise_v!r}")
    return float(noise_v)


class _Eye:
    """Densities of one pin's eye with both neighbours, cached by phase."""

    def __init__(self, params, noise_v, jitter_s):
        self.params = params
        self.responses = runs.of(params)
        self.noise = _noise(noise_v)
        self.jitter = float(jitter_s)
        self.victim_cache = {}
        self.crosstalk_cache = ({}, {})

    @staticmethod
    def key(phase):
        return int(round(phase * 1e16))

    def total(self, phase, offsets):
        """Densities of the level at a phase for a sent one and a sent zero, crosstalk included."""
        params = self.params
        key = self.key(phase)
        if key not in self.victim_cache:
            self.victim_cache[key] = densities.victim(self.responses, params.ui, phase)
        parts = []
        for record, cache, offset in zip(params.neighbours, self.crosstalk_cache, offsets):
            moved = self.key(phase - offset)
            if moved not in cache:
                cache[moved] = densities.crosstalk(record, params.ui, phase - offset)
            parts.append(cache[moved])
        return tuple(densities.combined(density, *parts) for density in self.victim_cache[key])

    def rates(self, phase, thresholds, offsets):
        """Bit error rates without jitter at one phase for an array of thresholds."""
        ones, zeros = self.total(phase, offsets)
        thresholds = np.asarray(thresholds, dtype=float)[None, :]
        rates = []
        for density, sign in ((ones, 1.0), (zeros, -1.0)):
            keep = density.mass > SMALLEST_MASS
            levels = self.params.low + density.values[keep][:, None]
            rates.append(density.mass[keep] @ _tail(sign * (levels - thresholds) / self.noise))
        return 0.5 * (rates[0] + rates[1])

    def levels(self, phase, offsets, step):
        """Ones and zeros, every phase within the jitter's reach weighted, as two histograms."""
        weights = jitter_weights(self.jitter, step)
        reach = (weights.size - 1) // 2
        found = [self.total(phase + step * k, offsets) for k in range(-reach, reach + 1)]
        first = min(density.origin for pair in found for density in pair)
        last = max(density.origin + density.mass.size for pair in found for density in pair)
        histograms = np.zeros((2, last - first))
        for weight, pair in zip(weights, found):
            for row, density in zip(histograms, pair):
                row[density.origin - first + np.arange(density.mass.size)] += weight * density.mass
        grid = self.params.low + found[0][0].step * (first + np.arange(last - first))
        return tuple((grid[row > SMALLEST_MASS], row[row > SMALLEST_MASS]) for row in histograms)


def _log_crossing(first, second, first_rate, second_rate):
    """Where the rate reaches TARGET_BER between two points, interpolated on its logarithm."""
    low = math.log(max(first_rate, FLOOR))
    high = math.log(max(second_rate, FLOOR))
    goal = math.log(TARGET_BER)
    if high == low:
        return second
    return first + (second - first) * (goal - low) / (high - low)


def _vertical(eye, phase, threshold, offsets, step):
    """Lower and upper contour thresholds at a phase, or None when the point is outside."""
    (ones, ones_mass), (zeros, zeros_mass) = eye.levels(phase, offsets, step)
    noise = eye.noise

    def rate(level):
        return 0.5 * (ones_mass @ _tail((ones - level) / noise) + zeros_mass @ _tail((level - zeros) / noise))

    def excess(level):
        return math.log(max(rate(level), FLOOR)) - math.log(TARGET_BER)

    if excess(threshold) >= 0:
        return None
    top = ones.max() + 12 * noise
    bottom = zeros.min() - 12 * noise
    high = brentq(excess, threshold, top, xtol=ROOT_TOLERANCE_V)
    low = brentq(excess, bottom, threshold, xtol=ROOT_TOLERANCE_V)
    return low, high


def _horizontal(eye, phase, threshold, offsets, step):
    """Earlier and later contour phases at a threshold, or None when the point is outside."""
    ui = eye.params.ui
    weights = jitter_weights(eye.jitter, step)
    reach = (weights.size - 1) // 2
    bare = {}

    def rate(index):
        for other in range(index - reach, index + reach + 1):
            if other not in bare:
                bare[other] = float(eye.rates(phase + step * other, [threshold], offsets)[0])
        return float(weights @ np.array([bare[other] for other in range(index - reach, index + reach + 1)]))

    inside = rate(0)
    if inside >= TARGET_BER:
        return None
    edges = []
    for direction in (-1, 1):
        index, before = 0, inside
        while True:
            index += direction
            if abs(index) * step > ui:
                raise ValueError(f"the eye at {threshold * 1e3:.2f} mV stays open over a whole UI")
            now = rate(index)
            if now >= TARGET_BER:
                edges.append(phase + step * _log_crossing(index - direction, index, before, now))
                break
            before = now
    return tuple(edges)


def _contour(eye, phase, threshold, offsets, step, parts=("height", "width")):
    height = width = 0.0
    low = high = threshold
    early = late = phase
    if "height" in parts:
        found = _vertical(eye, phase, threshold, offsets, step)
        if found is not None:
            low, high = found
            height = 2 * min(high - threshold, threshold - low)
    if "width" in parts:
        found = _horizontal(eye, phase, threshold, offsets, step)
        if found is not None:
            early, late = found
            width = 2 * min(late - phase, phase - early)
    return Contour(height, width, low, high, early, late)


def contour(params, phase, threshold, offsets_s=(0.0, 0.0), noise_v=NOISE_V, jitter_s=JITTER_S,
            step_s=PHASE_STEP_S):
    """The 1e-16 contour through a phase (s, on the victim record's axis) and threshold (V, pad level).

    The neighbours arrive at the given offsets (positive is late).
    """
    eye = _Eye(params, noise_v, jitter_s)
    return _contour(eye, float(phase), float(threshold), tuple(map(float, offsets_s)), step_s)


def ber(params, phase, threshold, offsets_s=(0.0, 0.0), noise_v=NOISE_V, jitter_s=JITTER_S,
        step_s=PHASE_STEP_S):
    """Bit error rate at one phase and threshold for random data."""
    eye = _Eye(params, noise_v, jitter_s)
    weights = jitter_weights(eye.jitter, step_s)
    reach = (weights.size - 1) // 2
    offsets = tuple(map(float, offsets_s))
    bare = [eye.rates(phase + step_s * k, [threshold], offsets)[0] for k in range(-reach, reach + 1)]
    return float(weights @ np.array(bare))


def ber_map(params, phases, thresholds, offsets_s=(0.0, 0.0), noise_v=NOISE_V, jitter_s=JITTER_S):
    """Bit error rates over evenly spaced phases (s) and any thresholds (V), as rows of thresholds."""
    phases = np.asarray(phases, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or thresholds.ndim != 1 or thresholds.size < 1:
        raise ValueError("give at least two phases and one threshold, each as a 1-D array")
    spacing = np.diff(phases)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing.mean():
        raise ValueError("phases must increase in equal steps")

    # evaluate on a finer grid, then apply the jitter
    split = int(np.ceil(spacing.mean() / MAP_STEP_S - 1e-9))
    step = spacing.mean() / split
    weights = jitter_weights(jitter_s, step)
    reach = (weights.size - 1) // 2
    eye = _Eye(params, noise_v, jitter_s)
    offsets = tuple(map(float, offsets_s))
    count = split * (phases.size - 1) + 1
    fine = phases[0] + step * np.arange(-reach, count + reach)
    bare = np.column_stack([eye.rates(moment, thresholds, offsets) for moment in fine])
    mixed = sum(weight * bare[:, k:k + count] for k, weight in enumerate(weights))
    return mixed[:, ::split]


def _worst(evaluate, grids, tolerance):
    """Offsets of the two neighbours minimising a figure, each neighbour searched in turn.

    Equal figures go to the offset nearest zero.
    """
    current = [float(grid[np.argmin(np.abs(grid))]) for grid in grids]
    for index, grid in enumerate(grids):
        scores = []
        for candidate in grid:
            trial = list(current)
            trial[index] = float(candidate)
            scores.append(evaluate(tuple(trial)))
        scores = np.array(scores)
        tied = np.flatnonzero(scores <= scores.min() + tolerance)
        current[index] = float(grid[tied[np.argmin(np.abs(grid[tied]))]])
    return tuple(current)


def _grids(offsets_s):
    """One offset grid for each neighbour from one shared grid or a pair of grids."""
    if len(offsets_s) == 2 and all(np.ndim(item) == 1 for item in offsets_s):
        grids = [np.asarray(item, dtype=float) for item in offsets_s]
    else:
        grids = [np.asarray(offsets_s, dtype=float)] * 2
    for grid in grids:
        if grid.ndim != 1 or grid.size < 1 or not np.all(np.isfinite(grid)):
            raise ValueError(f"arrival offsets must be finite 1-D arrays, not {offsets_s!r}")
    return grids


def worst_contour(params, phase, threshold, offsets_s=OFFSETS_S, noise_v=NOISE_V, jitter_s=JITTER_S):
    """Contour height and width at a point, each at its own worst arrival offsets of the two neighbours.

    offsets_s is one grid searched for each neighbour independently, or a pair of grids (a, b).
    Returns (height, height offsets, width, width offsets), in volts and seconds.
    """
    grids = _grids(offsets_s)
    eye = _Eye(params, noise_v, jitter_s)
    phase, threshold = float(phase), float(threshold)

    # search on a coarse phase grid, then settle on the fine one
    def height(offsets):
        return _contour(eye, phase, threshold, offsets, SEARCH_STEP_S, ("height",)).height

    def width(offsets):
        return _contour(eye, phase, threshold, offsets, SEARCH_STEP_S, ("width",)).width

    height_offsets = _worst(height, grids, HEIGHT_TIE_V)
    width_offsets = _worst(width, grids, WIDTH_TIE_S)
    found_height = _contour(eye, phase, threshold, height_offsets, PHASE_STEP_S, ("height",)).height
    found_width = _contour(eye, phase, threshold, width_offsets, PHASE_STEP_S, ("width",)).width
    return found_height, height_offsets, found_width, width_offsets


def trained_point(params, sampler, deskew, vref, trim, clock_vref=None, trip_v=None, skew_s=0.0,
                  clock_offset_v=0.0):
    """Phase (s, on the victim record's axis, within half a UI of the pulse centre) and threshold (V) of a sampler."""
    if clock_vref is None:
        clock_vref = params.sampling.clock_vref_code
    moment = float(sampling.instant(params, sampler, deskew, clock_vref, clock_offset_v)) - skew_s
    middle = pulse.centre(params.victim)
    phase = middle + (moment - middle + params.ui / 2) % params.ui - params.ui / 2
    return phase, float(sampling.threshold(params, sampler, vref, trim, trip_v))


def contour_figures(params, deskew, vref, trim_even, trim_odd, clock_vref=None, trips_v=None, skew_s=0.0,
                    clock_offset_v=0.0, offsets_s=OFFSETS_S, noise_v=NOISE_V, jitter_s=JITTER_S):
    """The 1e-16 contour figures of one pin at its trained codes, as name and value for printing.

    Each sampler is judged at its own trained point, each figure at its own worst neighbour
    offsets, and the pin's figure is the worse sampler's. trips_v gives the untrimmed trip
    points (even, odd), by default the front end's. Sampling phases are given from the middle
    of the victim pulse's half-height span.
    """
    trims = {"even": trim_even, "odd": trim_odd}
    middle = pulse.centre(params.victim)
    figures = {}
    worst = {}
    for index, sampler in enumerate(SAMPLERS):
        trip = None if trips_v is None else trips_v[index]
        phase, threshold = trained_point(params, sampler, deskew, vref, trims[sampler], clock_vref, trip, skew_s,
                                         clock_offset_v)
        height, height_offsets, width, width_offsets = worst_contour(params, phase, threshold, offsets_s,
                                                                     noise_v, jitter_s)
        worst[sampler] = (height, height_offsets, width, width_offsets)
        figures[f"contour_height_{sampler}_mv"] = round(height * 1e3, 2)
        figures[f"contour_width_{sampler}_ui"] = round(width / params.ui, 4)
        figures[f"sample_phase_{sampler}_ps"] = round((phase - middle) * 1e12, 2)
        figures[f"threshold_{sampler}_mv"] = round(threshold * 1e3, 2)

    # take the worse sampler for each figure
    by_height = min(SAMPLERS, key=lambda sampler: worst[sampler][0])
    by_width = min(SAMPLERS, key=lambda sampler: worst[sampler][2])
    figures["contour_height_mv"] = round(worst[by_height][0] * 1e3, 2)
    figures["contour_width_ui"] = round(worst[by_width][2] / params.ui, 4)
    for name, offset in zip("ab", worst[by_height][1]):
        figures[f"height_offset_{name}_ps"] = round(offset * 1e12, 1)
    for name, offset in zip("ab", worst[by_width][3]):
        figures[f"width_offset_{name}_ps"] = round(offset * 1e12, 1)
    figures["noise_mv"] = round(noise_v * 1e3, 3)
    figures["jitter_ps"] = round(jitter_s * 1e12, 3)
    figures["contour_ber"] = TARGET_BER

    # Add zero so that a rounded -0.0 prints as 0.0.
    return {name: float(value) + 0.0 for name, value in figures.items()}


def figure_lines(figures):
    """The figures as name = value lines."""
    return "".join(f"{name} = {value}\n" for name, value in figures.items())
