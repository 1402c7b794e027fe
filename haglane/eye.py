"""First-cut eyes from pulse responses"""

from typing import NamedTuple

import numpy as np

from haglane.measure import _array, _bits, _number, _plateau_centre, closed_ends, run_width, sampled_eye, waveform


class Cursors(NamedTuple):
    """A pulse response sampled once per UI."""

    values: np.ndarray
    """Samples (V) at phase + k ui for every k inside the record, in time order."""
    main: int
    """Index of the sample taken at the phase itself."""


class PulseEye(NamedTuple):
    """A worst-case eye from peak distortion."""

    heights: np.ndarray
    """Main cursor less every absolute ISI and crosstalk cursor, at each phase (V)."""
    height: float
    """Height at the best phase (V)."""
    phase: float
    """Best phase (s, on the pulse record's time axis)."""
    width: float
    """Extent of the positive heights around the best phase (s); 0.0 when closed."""


class SequenceEye(NamedTuple):
    """A noiseless eye of a periodic bit sequence built from pulse responses."""

    heights: np.ndarray
    """Lowest one less highest zero at each phase (V)."""
    height: float
    """Height at the best phase (V)."""
    phase: float
    """Best phase (s, on the pulse record's time axis)."""
    width: float
    """Widest horizontal opening at the best threshold (s)."""
    threshold: float
    """Threshold giving the widest opening (V above the low level)."""


def _record(pulse, name):
    """A (time, volts) pair, checked."""
    try:
        time, volts = pulse
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (time, volts) pair") from None
    return waveform(time, volts, name)


def _cursors(time, pulse, ui, phase):
    if not time[0] <= phase <= time[-1]:
        raise ValueError(f"phase {phase:g} s is outside the record, {time[0]:g} to {time[-1]:g} s")
    first = int(np.ceil((time[0] - phase) / ui - 1e-9))
    last = int(np.floor((time[-1] - phase) / ui + 1e-9))
    moments = phase + ui * np.arange(first, last + 1)
    return Cursors(np.interp(moments, time, pulse), -first)


def cursors(time, pulse, ui, phase):
    """The pulse response sampled every UI at a phase, a time inside the record."""
    time, pulse = waveform(time, pulse, "pulse")
    return _cursors(time, pulse, _number(ui, "ui", positive=True), _number(phase, "phase"))


def _phases(phases):
    phases = _array(phases, "phases")
    if phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must be at least two increasing times")
    return phases


def peak_distortion(victim_pulse, aggressor_pulses, ui, phases):
    """The worst-case eye of 0/1 NRZ at each phase from pulse responses.

    victim_pulse is the (time, volts) response to one bit with the low level
    subtracted, and aggressor_pulses the neighbours' crosstalk responses on the same
    time axis. Every UI of every record counts, so trim the records to the pulse and
    its tail.
    """
    time, pulse = _record(victim_pulse, "victim_pulse")
    if aggressor_pulses is None:
        raise ValueError("aggressor_pulses must be a list, empty when there are none")
    aggressors = [_record(item, f"aggressor_pulses[{index}]") for index, item in enumerate(aggressor_pulses)]
    ui = _number(ui, "ui", positive=True)
    phases = _phases(phases)

    # subtract every other cursor
    heights = np.empty(phases.size)
    for index, phase in enumerate(phases):
        own = _cursors(time, pulse, ui, phase)
        main = own.values[own.main]
        isi = np.abs(own.values).sum() - abs(main)
        crosstalk = sum(np.abs(_cursors(*record, ui, phase).values).sum() for record in aggressors)
        heights[index] = main - isi - crosstalk

    best, phase = _plateau_centre(phases, heights, 1e-6 * np.ptp(pulse))
    closed_ends(phases, heights)
    width = run_width(phases, heights, best) if heights[best] > 0 else 0.0
    return PulseEye(heights, float(heights[best]), float(phase), float(width))


def sequence_eye(victim_pulse, bits, ui, phases, aggressor_pulses=(), aggressor_bits=()):
    """The eye of a repeating bit sequence, by superposition of pulse responses.

    Bit j is launched j UIs after the victim pulse's own bit and sampled at phase + j ui,
    with the sequence repeating so every bit sees settled ISI (PRBS7 gives 127 bits).
    Each aggressor sends its own sequence, of the same length, through its crosstalk
    response on the same time axis.
    """
    time, pulse = _record(victim_pulse, "victim_pulse")
    bits = _bits(bits, "bits")
    ui = _number(ui, "ui", positive=True)
    phases = _phases(phases)
    if aggressor_pulses is None or aggressor_bits is None or len(aggressor_pulses) != len(aggressor_bits):
        raise ValueError("give one bit sequence for every aggressor pulse")
    sources = [(time, pulse, bits)]
    for index, (record, pattern) in enumerate(zip(aggressor_pulses, aggressor_bits)):
        pattern = _bits(pattern, f"aggressor_bits[{index}]")
        if pattern.size != bits.size:
            raise ValueError(f"aggressor_bits[{index}] has {pattern.size} bits, the victim {bits.size}")
        sources.append((*_record(record, f"aggressor_pulses[{index}]"), pattern))

    # superpose the shifted pulses
    samples = np.zeros((bits.size, phases.size))
    for column, phase in enumerate(phases):
        for source_time, source_pulse, pattern in sources:
            found = _cursors(source_time, source_pulse, ui, phase)
            for index, value in enumerate(found.values):
                samples[:, column] += value * np.roll(pattern, index - found.main)

    found = sampled_eye(phases, samples, bits)
    return SequenceEye(found.heights, found.height, found.offset, found.width, found.threshold)
