"""Pin interface for the logic testbench"""

import numpy as np
from numpy.lib.stride_tricks import as_strided
from scipy.special import ndtri

from haglane.model import runs, sampling
from haglane.model.parameters import CODES, SAMPLERS
from haglane.model.pulse import value_at

DATA_PINS = 16
PINS = DATA_PINS + 1
REFERENCE = DATA_PINS
JITTER_CLIP = 8
DRAWS_PER_SAMPLE = 4 * PINS
HALF_LSB = 2.0 ** -54
TAIL = 1e-5
DRAW_BLOCK = 2048


def _pins(values, name, shape, low, high):
    array = np.asarray(values)
    if array.shape != shape:
        raise ValueError(f"{name} must have shape {shape}, not {array.shape}")
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"{name} must hold integers")
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} must lie from {low} to {high}")
    return array.astype(np.int64)


class _Source:
    """A pulse record split into its phases of one UI, for superposing many bits at once.

    Row r of the table holds the record at r + j steps for every bit j back, so the sum over
    bits is one dot product per sample. A record whose step does not divide the UI is first
    resampled to one that does.
    """

    def __init__(self, record, ui):
        steps = int(np.ceil(ui / record.dt - 1e-9))
        values = record.values
        if abs(ui / steps - record.dt) > 1e-9 * record.dt:
            count = int(np.ceil((record.stop - record.start) * steps / ui)) + 1
            values = value_at(record, record.start + ui / steps * np.arange(count))

        # Drop the tail below TAIL of the peak, because every UI of record costs a cursor per sample.
        kept = np.flatnonzero(np.abs(values) >= TAIL * np.abs(values).max())
        values = values[:kept[-1] + 1] if kept.size else values[:1]
        self.start = record.start
        self.ui = ui
        self.steps = steps
        self.dt = ui / steps
        self.cursors = int(np.ceil(values.size / steps)) + 1
        padded = np.zeros((self.cursors + 1) * steps + 1)
        padded[:values.size] = values
        rows = np.arange(steps + 1)[:, None] + steps * np.arange(self.cursors)[None, :]
        table = padded[rows][:, ::-1]
        self.table = np.stack((table[:-1], table[1:]), axis=1)

    def newest_bit(self, moments):
        """Latest bit whose record has begun at each moment (moments already less the skew)."""
        return np.floor((moments - self.start) / self.ui).astype(np.int64)

    def sweep(self, first, jitter, bits, first_bit):
        """The superposed bits at samples every 2 UI from first (rows, 2), with jitter (rows, 2, count) to first order.

        Every sample of a sampler sits at the same phase of its bit but for the jitter, so the
        cursors are looked up once and the jitter enters through the record's slope. A picosecond
        of jitter against edges of over ten picoseconds leaves the second-order term far below
        the noise.
        """
        count = jitter.shape[-1]
        newest = self.newest_bit(first)
        position = (first - newest * self.ui - self.start) / self.dt
        index = np.minimum(position.astype(np.int64), self.steps - 1)
        part = (position - index)[..., None]
        table = self.table[index]
        level = table[..., 0, :] * (1 - part) + table[..., 1, :] * part
        slope = (table[..., 1, :] - table[..., 0, :]) / self.dt

        # view each sampler's span of bits as the bits before every sample
        starts = newest - (self.cursors - 1) - first_bit
        span = 2 * count + self.cursors - 2
        row, step = bits.strides
        spans = as_strided(bits, (bits.shape[0], bits.shape[1] - span + 1, span), (row, step, step), writeable=False)
        lanes = spans[np.arange(bits.shape[0])[:, None], starts]
        row, side, step = lanes.strides
        picked = as_strided(lanes, (*lanes.shape[:2], count, self.cursors), (row, side, 2 * step, step),
                            writeable=False)
        return (np.einsum("rsnc,rsc->rsn", picked, level)
                + jitter * np.einsum("rsnc,rsc->rsn", picked, slope))


class PinArray:
    """The 16 data pins and the reference receiver, answering whole windows of sampler decisions."""

    def __init__(self, params, skews_s, trips_v=None, clock_offset_v=0.0, seed=1, noise_v=1e-3, jitter_s=1e-12,
                 detector_error_s=0.0):
        self.params = params
        skews = np.asarray(skews_s, dtype=float)
        if skews.shape != (DATA_PINS,) or not np.all(np.isfinite(skews)):
            raise ValueError(f"skews_s must hold {DATA_PINS} finite arrival offsets")
        self.skews = np.concatenate((skews, [0.0]))
        if trips_v is None:
            trips_v = np.tile([params.front_end.trip[sampler] for sampler in SAMPLERS], (PINS, 1))
        self.trips = np.asarray(trips_v, dtype=float)
        if self.trips.shape != (PINS, 2) or not np.all(np.isfinite(self.trips)):
            raise ValueError(f"trips_v must be a finite ({PINS}, 2) array of [even, odd] trip points")
        self.steps = np.array([params.front_end.trim_step[sampler] for sampler in SAMPLERS])
        if not np.isfinite(clock_offset_v) or noise_v < 0 or jitter_s < 0:
            raise ValueError("clock_offset_v must be finite and noise_v and jitter_s not negative")
        if not np.isfinite(detector_error_s):
            raise ValueError("detector_error_s must be finite")
        self.clock_offset = float(clock_offset_v)
        self.detector_error = float(detector_error_s)
        self.seed = int(seed)
        self.noise = float(noise_v)
        self.jitter = float(jitter_s)
        self.ui = params.ui
        pulse, *falls = runs.of(params)
        self.victim = _Source(pulse, self.ui)
        self.falls = [_Source(record, self.ui) for record in falls]
        self.neighbours = [_Source(record, self.ui) for record in params.neighbours]
        self._drawn = np.empty((0, 4, PINS))
        self._drawn_from = 0

        # close the clock period on itself
        clock = params.clock_pad
        self.clock_start = clock.start
        self.clock_dt = clock.dt
        self.clock_values = np.concatenate((clock.values, clock.values[:1]))

        # tabulate instants and clock shifts
        self.tables = np.stack([params.sampling.even, params.sampling.odd])
        every = np.arange(CODES)
        self.shifts = np.stack([sampling.clock_shift(params, sampler, every, self.clock_offset)
                                for sampler in SAMPLERS])
        self.earliest = self.tables.min() + self.shifts.min()
        self.latest = self.tables.max() + self.shifts.max()

    def duty_high(self, clock_vref):
        """The duty-cycle detector's bit: whether the spine's high phase, read with the detector's own error, is the longer."""
        error = sampling.spine_duty_cycle_error(self.params, clock_vref, self.clock_offset)
        return bool(error + self.detector_error > 0)

    def _draws(self, first_sample, count):
        """Standard normal draws for samples first_sample onwards, the same whatever the window.

        A counter-based generator is keyed by the seed and set to the first sample's block,
        so sample m always gets the same draws. Inverting uniforms keeps the count of raw draws
        fixed per sample, which rejection sampling would not. Draws are made DRAW_BLOCK samples
        at a time, because the windows of a training overlap and move forward.
        """
        end = first_sample + count
        if first_sample < self._drawn_from or end > self._drawn_from + len(self._drawn):
            generator = np.random.Philox(key=self.seed)
            generator.advance(first_sample * DRAWS_PER_SAMPLE // 4)
            uniform = np.random.Generator(generator).random((max(count, DRAW_BLOCK), 4, PINS))
            self._drawn = ndtri(uniform + HALF_LSB)
            self._drawn_from = first_sample
        return self._drawn[first_sample - self._drawn_from:end - self._drawn_from]

    def bits_needed(self, first_sample, count):
        """(first_bit, last_bit), the TX bit span that decide() reads for a window at any codes."""
        first_sample, count = self._window(first_sample, count)
        jitter = JITTER_CLIP * self.jitter
        earliest = self.earliest + 2 * self.ui * first_sample - jitter - self.skews.max()
        latest = self.latest + 2 * self.ui * (first_sample + count - 1) + jitter - self.skews.min()
        # a fall's kind needs the bits before the oldest cursor
        sources = [self.victim, *self.falls]
        first = min(int(source.newest_bit(np.array(earliest))) - (source.cursors - 1) for source in sources)
        last = max(int(source.newest_bit(np.array(latest))) for source in sources)
        return first - runs.FALL_HISTORY, last

    @staticmethod
    def _window(first_sample, count):
        if isinstance(first_sample, bool) or not isinstance(first_sample, (int, np.integer)) or first_sample < 0:
            raise ValueError(f"first_sample must be a non-negative integer, not {first_sample!r}")
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError(f"count must be a positive integer, not {count!r}")
        return int(first_sample), int(count)

    def decide(self, codes, tx_bits, first_sample, count, *, tx_bits_first=None):
        """Interleaved decisions e_m o_m of every pin for samples first_sample .. first_sample + count - 1.

        codes holds deskew, vref, trim_even and trim_odd (17 each, trims signed from -31 to 31),
        cal and clock_vref. tx_bits holds the 16 data pins' TX bits from tx_bits_first on, by
        default the first bit that bits_needed() gives. Returns an int8 array (17, 2 count).
        """
        first_sample, count = self._window(first_sample, count)
        deskew = _pins(codes["deskew"], "deskew", (PINS,), 0, CODES - 1)
        vref = _pins(codes["vref"], "vref", (PINS,), 0, CODES - 1)
        trims = np.stack([_pins(codes[f"trim_{sampler}"], f"trim_{sampler}", (PINS,), -sampling.TRIM_LIMIT,
                                sampling.TRIM_LIMIT) for sampler in SAMPLERS], axis=1)
        clock_vref = int(_pins(codes["clock_vref"], "clock_vref", (), 0, CODES - 1))
        cal = codes["cal"]
        if not isinstance(cal, (bool, np.bool_)):
            raise ValueError(f"cal must be a bool, not {cal!r}")
        if tx_bits_first is None:
            tx_bits_first = self.bits_needed(first_sample, count)[0]
        bits = np.asarray(tx_bits)
        if bits.ndim != 2 or bits.shape[0] != DATA_PINS or not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"tx_bits must be a ({DATA_PINS}, N) array of 0 and 1")
        first_bit, last_bit = self.bits_needed(first_sample, count)
        if tx_bits_first > first_bit or tx_bits_first + bits.shape[1] - 1 < last_bit:
            raise ValueError(f"tx_bits cover bits {tx_bits_first} to {tx_bits_first + bits.shape[1] - 1}, "
                             f"but the window reads {first_bit} to {last_bit}")
        bits = bits.astype(np.float64)

        # draw jitter and noise
        draws = self._draws(first_sample, count)
        jitter = np.clip(draws[:, 0:2, :].transpose(2, 1, 0), -JITTER_CLIP, JITTER_CLIP) * self.jitter
        noise = self.noise * draws[:, 2:4, :].transpose(2, 1, 0)

        # compare with each threshold
        offsets = self.trips + trims * self.steps[None, :]
        if cal:
            levels = np.zeros((PINS, 2, count))
        else:
            first = self.tables[:, deskew].T + self.shifts[:, clock_vref][None, :] + 2 * self.ui * first_sample
            levels = self._pads(first, jitter, bits, tx_bits_first)
            levels -= self.params.vref_levels[vref][:, None, None]
        decisions = (levels - offsets[:, :, None] + noise > 0).astype(np.int8)

        # interleave even and odd
        return decisions.transpose(0, 2, 1).reshape(PINS, 2 * count)

    def _pads(self, first, jitter, bits, first_bit):
        """Pad levels (pins, 2, samples) for samples every 2 UI from first (pins, 2), with jitter."""
        count = jitter.shape[-1]
        levels = np.empty((PINS, 2, count))
        data = first[:DATA_PINS]
        skews = self.skews[:DATA_PINS, None]
        levels[:DATA_PINS] = self.params.low + self.victim.sweep(data - skews, jitter[:DATA_PINS], bits, first_bit)
        for source, marks in zip(self.falls, runs.falls(bits[:DATA_PINS])):
            levels[:DATA_PINS] += source.sweep(data - skews, jitter[:DATA_PINS], marks, first_bit)

        # add crosstalk of pins k - 1 and k + 1
        left, right = self.neighbours
        levels[1:DATA_PINS] += left.sweep(data[1:] - skews[:-1], jitter[1:DATA_PINS], bits[:-1], first_bit)
        levels[:DATA_PINS - 1] += right.sweep(data[:-1] - skews[1:], jitter[:DATA_PINS - 1], bits[1:], first_bit)

        # put the forwarded clock on the reference
        moments = first[REFERENCE][:, None] + 2 * self.ui * np.arange(count) + jitter[REFERENCE]
        period = self.clock_values.size - 1
        position = ((moments - self.clock_start) / self.clock_dt) % period
        index = np.minimum(position.astype(np.int64), period - 1)
        part = position - index
        levels[REFERENCE] = self.clock_values[index] * (1 - part) + self.clock_values[index + 1] * part
        return levels
