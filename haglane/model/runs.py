"""Victim response to runs of ones"""

from typing import NamedTuple

import numpy as np

FALL_HISTORY = 2


class Responses(NamedTuple):
    """The victim's far-pad response to any bit sequence, built from a lone one and a run of ones.

    Bit k launched at k UI adds pulse(t - k UI). Where bit k is the first zero after a lone one,
    lone_fall(t - k UI) is added, and after two or more ones run_fall(t - k UI). All three share
    the records' start and step.
    """

    pulse: object
    """One UI of the rising step: step(t) - step(t - UI)."""
    lone_fall: object
    """What a fall after one 1 adds to the pulse's own fall."""
    run_fall: object
    """What a fall after two or more ones adds to the pulse's own fall."""


def _on_ui_grid(record, ui):
    """The record resampled, where needed, to a step that divides the UI, and that step count."""
    steps = int(np.ceil(ui / record.dt - 1e-9))
    if abs(ui / steps - record.dt) <= 1e-9 * record.dt:
        return record.values, steps
    span = record.dt * (record.values.size - 1)
    moments = ui / steps * np.arange(int(np.floor(span * steps / ui + 1e-9)) + 1)
    return np.interp(moments, record.dt * np.arange(record.values.size), record.values), steps


def responses(lone, run, length, ui):
    """Pulse and fall corrections from the response to a lone one and to a run of length ones.

    The run's record follows the rising step until its fall reaches the far pad, which is no
    sooner than one UI after that fall's launch because every record is quiet over its first
    UI. From there on the step grows as a linear system would, by the lone pulse. A fall after
    two ones takes the run's correction too, because two ones already reach within 2 mV of the
    longer runs' level (185.5 against 187.5 mV at ss), where the lone one peaks at 163.7 mV.
    """
    if run.start != lone.start:
        raise ValueError(f"the run record starts at {run.start!r} s and the lone one at {lone.start!r} s")
    single, steps = _on_ui_grid(lone, ui)
    ones, _ = _on_ui_grid(run, ui)
    size = max(single.size, ones.size)
    known = (length + 1) * steps
    if ones.size < known:
        raise ValueError(f"the run record holds {ones.size} samples, fewer than the {known} of its rising step")

    # build the rising step
    growth = np.concatenate((single, np.zeros(size + steps - single.size)))
    step = np.zeros(size + steps)
    step[:known] = ones[:known]
    for first in range(known, size, steps):
        step[first:first + steps] = step[first - steps:first] + growth[first:first + steps]
    pulse = step[:size] - np.concatenate((np.zeros(steps), step[:size - steps]))

    # take each fall's correction on its own time axis
    def padded(values, total):
        return np.concatenate((values, np.zeros(max(0, total - values.size))))[:total]

    after = padded(pulse, size + (length + 1) * steps)
    lone_fall = padded(single, size + steps)[steps:] - after[steps:size + steps]
    run_fall = padded(ones, size + length * steps)[length * steps:].copy()
    for count in range(1, length + 1):
        run_fall -= after[count * steps:count * steps + size]
    dt = ui / steps
    return Responses(*(lone._replace(dt=dt, values=values) for values in (pulse, lone_fall, run_fall)))


def of(params):
    """The responses of a parameter set."""
    return responses(params.victim, params.victim_run, params.run_length, params.ui)


def falls(bits, periodic=False):
    """Marks of the first zero after a lone one and after two or more ones, over the last axis.

    Bits before the first are taken as zeros unless the sequence repeats.
    """
    bits = np.asarray(bits)

    def earlier(count):
        if periodic:
            return np.roll(bits, count, axis=-1)
        moved = np.zeros_like(bits)
        moved[..., count:] = bits[..., :bits.shape[-1] - count]
        return moved

    fall = (bits == 0) & (earlier(1) == 1)
    longer = earlier(2) == 1
    return (fall & ~longer).astype(bits.dtype), (fall & longer).astype(bits.dtype)
