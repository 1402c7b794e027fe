"""Pulse records and the noiseless pad eye"""

from typing import NamedTuple

import numpy as np

from haglane.eye import Cursors, sequence_eye
from haglane.measure import _bits
from haglane.model import runs

PAD_EYE_PHASES = 257


class Record(NamedTuple):
    """A waveform sampled every dt from start, zero outside the samples."""

    start: float
    dt: float
    values: np.ndarray

    @property
    def time(self):
        return self.start + self.dt * np.arange(self.values.size)

    @property
    def stop(self):
        return self.start + self.dt * (self.values.size - 1)


class PadEye(NamedTuple):
    """A noiseless eye at the pad."""

    height: float
    """Lowest one less highest zero at the best phase (V)."""
    width: float
    """Widest horizontal opening at the best threshold (UI)."""
    phase: float
    """Best phase (s, on the victim record's time axis)."""
    threshold: float
    """Threshold giving the widest opening (V, pad level with the low level added back)."""


def value_at(record, times):
    """The record at arbitrary times, interpolated linearly and zero outside it."""
    return np.interp(times, record.time, record.values, left=0.0, right=0.0)


def shifted(record, offset):
    """The same record arriving offset later."""
    return Record(record.start + offset, record.dt, record.values)


def centre(record):
    """Middle of the span where the record stays above half its peak, a first guess at the eye centre."""
    peak = record.values.max()
    if not peak > 0:
        raise ValueError("the victim pulse never rises above its low level")
    above = np.flatnonzero(record.values >= 0.5 * peak)
    return record.start + record.dt * 0.5 * (above[0] + above[-1])


def cursors(record, ui, phase, offset=0.0):
    """The record, arriving offset late, sampled at phase + k ui for every k that reaches it.

    Index main holds k = 0 even when the phase lies outside the record.
    """
    start = record.start + offset
    stop = record.stop + offset
    first = min(0, int(np.ceil((start - phase) / ui - 1e-9)))
    last = max(0, int(np.floor((stop - phase) / ui + 1e-9)))
    moments = phase - offset + ui * np.arange(first, last + 1)
    return Cursors(value_at(record, moments), -first)


def superpose(record, bits, times, ui, first_bit=0, offset=0.0):
    """Pad volts of a bit sequence through one record: bit first_bit + j launched at (first_bit + j) ui."""
    bits = np.asarray(bits, dtype=float)
    times = np.asarray(times, dtype=float)
    launches = ui * (first_bit + np.arange(bits.size)) + offset
    total = np.zeros(times.shape)
    for launch in launches[bits != 0]:
        total += value_at(record, times - launch)
    return total


def victim_level(params, bits, times, first_bit=0):
    """The victim's far-pad level of a bit sequence, bits before it taken as zeros: low level, pulses and falls."""
    responses = runs.of(params)
    volts = params.low + superpose(responses.pulse, bits, times, params.ui, first_bit)
    for record, marks in zip(responses[1:], runs.falls(np.asarray(bits, dtype=int))):
        volts += superpose(record, marks, times, params.ui, first_bit)
    return volts


def pad_waveform(params, bits, times, neighbour_bits=(None, None), offsets_s=(0.0, 0.0), first_bit=0):
    """The victim's far-pad level at the given times, both neighbours' crosstalk included.

    Entry j of every sequence is bit first_bit + j, launched at (first_bit + j) UI, and each
    neighbour arrives at its own offset (positive is late). A neighbour given as None stays low.
    """
    volts = victim_level(params, bits, times, first_bit)
    for record, pattern, offset in zip(params.neighbours, neighbour_bits, offsets_s):
        if pattern is not None:
            volts += superpose(record, pattern, times, params.ui, first_bit, offset)
    return volts


def pad_eye(params, bits, neighbour_bits=(None, None), offsets_s=(0.0, 0.0)):
    """The noiseless eye of a repeating sequence at the victim's far pad.

    Each neighbour sends its own sequence, of the victim's length, arriving at its offset, or
    stays low when given as None. Phases one UI either side of the pulse centre are searched.
    The victim's falls enter as two more sources whose bits mark the falls after a lone one
    and after longer runs.
    """
    bits = _bits(bits, "bits")
    responses = runs.of(params)
    aggressors = [(record.time, record.values) for record in responses[1:]]
    patterns = list(runs.falls(bits, periodic=True))
    for name, record, pattern, offset in zip("ab", params.neighbours, neighbour_bits, offsets_s):
        if pattern is None:
            continue
        pattern = _bits(pattern, f"neighbour_bits ({name})")
        moved = shifted(record, float(offset))
        aggressors.append((moved.time, moved.values))
        patterns.append(pattern)

    # search a UI either side of the centre
    middle = centre(params.victim)
    phases = np.linspace(middle - params.ui, middle + params.ui, PAD_EYE_PHASES)
    found = sequence_eye((responses.pulse.time, responses.pulse.values), bits, params.ui, phases,
                         aggressor_pulses=aggressors, aggressor_bits=patterns)
    return PadEye(found.height, found.width / params.ui, found.phase, found.threshold + params.low)
