"""Waveform measurements for the lane"""

from numbers import Integral, Real
from typing import NamedTuple

import numpy as np

PHASE_STEPS = 512
THRESHOLD_STEPS = 512
MARGINAL_LOW = 0.3
MARGINAL_HIGH = 0.7


class EyeOpening(NamedTuple):
    """An NRZ eye measured on a waveform."""

    height: float
    """Lowest one less highest zero at the best phase (V); negative when closed."""
    width: float
    """Widest horizontal opening at the best threshold, as a fraction of the UI."""
    phase: float
    """Best phase (s after the window start, modulo one UI). The bit found there may be the one
    sent a UI earlier or later, so align sampled bits with compare()."""
    threshold: float
    """Threshold giving the widest opening (V)."""


class SampledEye(NamedTuple):
    """An NRZ eye from samples taken at a set of offsets."""

    heights: np.ndarray
    """Lowest one less highest zero at each offset (V), NaN where a one or a zero is missing."""
    height: float
    """Height at the best offset (V)."""
    offset: float
    """Best offset (s), the centre of the highest stretch of heights."""
    width: float
    """Widest horizontal opening at the best threshold (s)."""
    threshold: float
    """Threshold giving the widest opening (V)."""


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, Real) or not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def _bits(values, name, unknown=False):
    """0/1 entries as an int array; None becomes -1 when unknown entries are allowed."""
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of bits, not {values!r}")
    try:
        entries = list(values)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of bits, not {values!r}") from None
    if not entries:
        raise ValueError(f"{name} is empty")
    result = np.empty(len(entries), dtype=int)
    for index, entry in enumerate(entries):
        if entry is None and unknown:
            result[index] = -1
        elif entry is not None and not isinstance(entry, (str, bytes)) and entry in (0, 1):
            result[index] = int(entry)
        else:
            raise ValueError(f"{name}[{index}] is {entry!r}, not a bit")
    return result


def waveform(time, values, name="volts"):
    """Check a waveform: time strictly increasing, both finite and of one length."""
    time = _array(time, "time")
    values = _array(values, name)
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if values.shape != time.shape:
        raise ValueError(f"time has {time.size} points but {name} has {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase from point to point")
    return time, values


def _window(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise ValueError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the data, {time[0]:g} to {time[-1]:g} s")
    return start, stop


def read_wrdata(path):
    """Time and the vectors of an ngspice wrdata file, with or without wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise ValueError(f"{path} is not a table of numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path} holds no waveform")

    # drop repeated time columns
    time = table[:, 0]
    pairs = table.shape[1] % 2 == 0 and all(np.array_equal(table[:, column], time)
                                            for column in range(0, table.shape[1], 2))
    columns = [table[:, column] for column in range(1, table.shape[1], 2 if pairs else 1)]
    for column in columns:
        waveform(time, column)
    return time, columns


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _crossing(x, margin, index):
    """Where margin crosses zero between points index and index + 1; an open point stands in for a missing one."""
    low, high = margin[index], margin[index + 1]
    if not np.isfinite(low):
        return x[index + 1]
    if not np.isfinite(high):
        return x[index]
    return x[index] + (x[index + 1] - x[index]) * low / (low - high)


def _runs(open_points):
    padded = np.concatenate(([0], open_points.astype(int), [0]))
    edges = np.flatnonzero(np.diff(padded))
    return zip(edges[0::2], edges[1::2] - 1)


def _span(x, margin, first, last):
    """Extent of the open run first..last, with the edges interpolated."""
    left = x[first] if first == 0 else _crossing(x, margin, first - 1)
    right = x[last] if last == len(x) - 1 else _crossing(x, margin, last)
    return left, right


def run_width(x, margin, index=None):
    """Width of the widest stretch of x where margin > 0, or of the one holding x[index]; 0.0 if none."""
    widths = [right - left for first, last in _runs(margin > 0)
              if index is None or first <= index <= last
              for left, right in [_span(x, margin, first, last)]]
    return max(widths, default=0.0)


def closed_ends(x, margin):
    """Raise unless margin is closed at both ends of x, since an opening there may be cut short."""
    if margin[0] > 0 or margin[-1] > 0:
        raise ValueError(f"the eye is still open at an end of the span searched, {x[0]:g} to {x[-1]:g}")


def _plateau_centre(x, values, tolerance):
    """Centre of the stretch around the highest value where values stay within tolerance of it."""
    best = int(np.nanargmax(values))
    near = values >= values[best] - tolerance
    first = last = best
    while first > 0 and near[first - 1]:
        first -= 1
    while last < len(x) - 1 and near[last + 1]:
        last += 1
    return best, 0.5 * (x[first] + x[last])


def sampled_eye(offsets, samples, bits):
    """The eye of samples[j, i], taken offsets[i] into UI j whose sent bit is bits[j].

    NaN samples are left out. An offset without both a one and a zero has no height.
    """
    offsets = _array(offsets, "offsets")
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be at least two increasing times")
    bits = _bits(bits, "bits")
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (bits.size, offsets.size):
        raise ValueError(f"samples have shape {samples.shape}, expected {(bits.size, offsets.size)}")
    if np.any(np.isinf(samples)):
        raise ValueError("samples hold infinite values")

    # take lowest one, highest zero
    present = np.isfinite(samples)
    ones = (bits == 1)[:, None] & present
    zeros = (bits == 0)[:, None] & present
    valid = ones.any(axis=0) & zeros.any(axis=0)
    if not valid.any():
        raise ValueError("no offset has both a one and a zero")
    lowest_one = np.where(ones, samples, np.inf).min(axis=0)
    highest_zero = np.where(zeros, samples, -np.inf).max(axis=0)
    heights = np.where(valid, lowest_one - highest_zero, np.nan)

    # centre on the flat top
    swing = np.nanmax(samples) - np.nanmin(samples)
    best, offset = _plateau_centre(offsets, heights, 1e-6 * swing)

    # sweep the threshold
    def margin(level):
        return np.where(valid, np.minimum(lowest_one - level, level - highest_zero), -np.inf)

    levels = np.linspace(highest_zero[valid].min(), lowest_one[valid].max(), THRESHOLD_STEPS + 1)
    widths = np.array([run_width(offsets, margin(level)) for level in levels])
    if widths.max() > 0:
        _, threshold = _plateau_centre(levels, widths, 0.5 * np.median(np.diff(offsets)))
        closed_ends(offsets, margin(threshold))
        width = run_width(offsets, margin(threshold))
    else:
        threshold = 0.5 * (lowest_one[best] + highest_zero[best])
        width = 0.0
    return SampledEye(heights, float(heights[best]), float(offset), float(width), float(threshold))


def _fold(time, volts, ui, origin, count, offsets, start, stop):
    """Samples at origin + j ui + offsets for j below count, NaN outside start..stop."""
    moments = origin + ui * np.arange(count)[:, None] + offsets[None, :]
    samples = np.interp(moments, time, volts)
    samples[(moments < start) | (moments > stop)] = np.nan
    return samples


def eye(time, volts, ui, start, stop, levels=None, threshold=None):
    """The eye of an NRZ waveform folded on the UI between start and stop.

    levels holds the sent bits, levels[j] being the bit whose eye centre lies in the UI
    from start + j ui; there must be exactly one per whole UI in the window. Phases from
    half a UI before to half a UI after that UI are searched, so the eye is found whole
    wherever its centre falls. Without levels, each UI is decided by threshold (by default
    halfway between the window's extremes) at the phase where the decisions leave most
    margin; note that such an eye never reads closed at that phase.
    """
    time, volts = waveform(time, volts)
    ui = _number(ui, "ui", positive=True)
    start, stop = _window(time, start, stop)
    count = int(np.floor((stop - start) / ui + 1e-9))
    if count < 2:
        raise ValueError(f"the window holds {count} whole UIs, fewer than two")
    offsets = ui * (np.arange(2 * PHASE_STEPS + 1) / PHASE_STEPS - 0.5)

    # fold against the sent bits
    if levels is not None:
        if threshold is not None:
            raise ValueError("give either the sent bits or a threshold, not both")
        bits = _bits(levels, "levels")
        if bits.size != count:
            raise ValueError(f"{bits.size} bits given for {count} whole UIs")
        found = sampled_eye(offsets, _fold(time, volts, ui, start, count, offsets, start, stop), bits)
        return EyeOpening(found.height, found.width / ui, float(found.offset % ui), found.threshold)

    # decide at the phase of most margin
    inside = (time >= start) & (time <= stop)
    if threshold is None:
        threshold = 0.5 * (volts[inside].min() + volts[inside].max())
    threshold = _number(threshold, "threshold")
    phases = ui * np.arange(PHASE_STEPS) / PHASE_STEPS
    samples = _fold(time, volts, ui, start, count, phases, start, stop)
    high = samples > threshold
    low = samples <= threshold
    margins = np.where(high.any(axis=0) & low.any(axis=0),
                       np.where(high, samples, np.inf).min(axis=0) - np.where(low, samples, -np.inf).max(axis=0),
                       np.nan)
    if np.all(np.isnan(margins)):
        raise ValueError(f"the waveform never crosses {threshold:g} V in the window")
    column = int(np.nanargmax(margins))
    bits = (samples[:, column] > threshold).astype(int)

    # fold a UI either side of it
    centred = offsets - 0.5 * ui
    origin = start + phases[column]
    found = sampled_eye(centred, _fold(time, volts, ui, origin, count, centred, start, stop), bits)
    phase = (phases[column] + found.offset) % ui
    return EyeOpening(found.height, found.width / ui, float(phase), found.threshold)


def compare(received, sent, period=127):
    """Errors of received bits against a periodic sent pattern, at the alignment with fewest.

    received[i] is compared with sent[(i + shift) % period] for every shift below period.
    None in received is unknown and counts as an error. Ties go to the smallest shift.
    Returns (errors, compared, shift).
    """
    if isinstance(period, bool) or not isinstance(period, Integral) or period < 1:
        raise ValueError(f"period must be a positive integer, not {period!r}")
    received = _bits(received, "received", unknown=True)
    sent = _bits(sent, "sent")
    if received.size < period:
        raise ValueError(f"{received.size} received bits are fewer than one period of {period}")
    if sent.size < period:
        raise ValueError(f"{sent.size} sent bits are fewer than one period of {period}")
    if np.any(sent[period:] != sent[:sent.size - period]):
        raise ValueError(f"sent bits do not repeat every {period}")

    # count errors at every shift
    pattern = sent[:period]
    indices = np.arange(received.size)
    errors = [int(np.count_nonzero(received != pattern[(indices + shift) % period])) for shift in range(period)]
    shift = int(np.argmin(errors))
    return errors[shift], int(received.size), shift


def sample(time, volts, moments):
    """Waveform values at the given times, interpolated; every time must lie inside the data."""
    time, volts = waveform(time, volts)
    moments = _array(moments, "moments")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError(f"sample times run from {moments.min():g} to {moments.max():g} s, "
                         f"outside the data, {time[0]:g} to {time[-1]:g} s")
    return np.interp(moments, time, volts)


def logic_bits(volts, vdd):
    """Logic levels as bits with the threshold at vdd / 2; a sample within 30 to 70 % of vdd gives None.

    A marginal level must not pass as a good bit, so it is left unknown and compare()
    counts it as an error.
    """
    volts = _array(volts, "volts")
    vdd = _number(vdd, "vdd", positive=True)
    return [None if MARGINAL_LOW * vdd < value < MARGINAL_HIGH * vdd else int(value > 0.5 * vdd)
            for value in volts]


def bits_from_words(time, outputs, moments, vdd):
    """Bits of a parallel word read at each of the given times.

    outputs holds one waveform per word bit on the common time axis, first-sent bit
    first. The result lists the bits of every word in turn, None for a marginal level.
    """
    if outputs is None or len(outputs) == 0:
        raise ValueError("no word outputs given")
    columns = [sample(time, output, moments) for output in outputs]
    words = np.column_stack(columns)
    return logic_bits(words.ravel(), vdd)


def energy(time, current, volts, start, stop, bits):
    """Energy per bit (J) that a supply source delivers between start and stop.

    current is the source current as ngspice reports it, negative while the source
    delivers power; volts is the source voltage, a number or a waveform on time. A net
    flow into the source raises, because it means the current's sign was flipped.
    """
    time, current = waveform(time, current, "current")
    if isinstance(volts, Real) and not isinstance(volts, bool):
        volts = np.full_like(time, _number(volts, "volts"))
    else:
        _, volts = waveform(time, volts)
    start, stop = _window(time, start, stop)
    if isinstance(bits, bool) or not isinstance(bits, Integral) or bits < 1:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")

    # integrate power over the window
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(moments, time, current) * np.interp(moments, time, volts)
    delivered = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(moments)))
    if delivered < 0:
        raise ValueError(f"the source absorbed {-delivered:g} J over the window; check the current's sign")
    return delivered / bits
