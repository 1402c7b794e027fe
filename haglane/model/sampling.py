"""Sampling instants and decision levels of the samplers"""

import numpy as np

from haglane.model.parameters import CODES, SAMPLERS

TRIM_LIMIT = 31
SIGN_BIT = 32


def _codes(values, name, low, high):
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must hold integer codes, not {values!r}")
    if not np.issubdtype(array.dtype, np.integer):
        if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError(f"{name} must hold integer codes, not {values!r}")
    array = array.astype(int)
    if np.any(array < low) or np.any(array > high):
        raise ValueError(f"{name} must lie from {low} to {high}, not {values!r}")
    return array


def _sampler(sampler):
    if sampler not in SAMPLERS:
        raise ValueError(f"sampler must be one of {SAMPLERS}, not {sampler!r}")
    return sampler


def signed_trim(code):
    """The trim as a signed step count from its sign-and-magnitude register code (t5 set is negative)."""
    code = _codes(code, "trim register code", 0, 2 * SIGN_BIT - 1)
    return np.where(code & SIGN_BIT, -(code & (SIGN_BIT - 1)), code & (SIGN_BIT - 1))


def trim_register(trim):
    """The sign-and-magnitude register code of a signed trim."""
    trim = _codes(trim, "trim", -TRIM_LIMIT, TRIM_LIMIT)
    return np.where(trim < 0, SIGN_BIT - trim, trim)


def clock_shift(params, sampler, clock_vref, clock_offset_v=0.0):
    """Shift of a sampler's instant for a clock_vref code and an extra clock receiver offset.

    The even sampler follows the receiver's rising edge and the odd one its falling edge. The
    offset acts as a change of clock_vref by offset / step codes. Only an extra offset is given
    here, because the nominal circuit's own lies in the measured shifts already. Beyond the
    measured codes the end segments are extended, so clock reference centring always has a slope
    to act on.
    """
    receiver = params.clock_receiver
    shifts = receiver.rise_shift if _sampler(sampler) == "even" else receiver.fall_shift
    code = _codes(clock_vref, "clock_vref", 0, CODES - 1) + clock_offset_v / receiver.volts_per_code
    codes = receiver.codes
    low_slope = (shifts[1] - shifts[0]) / (codes[1] - codes[0])
    high_slope = (shifts[-1] - shifts[-2]) / (codes[-1] - codes[-2])
    inside = np.interp(code, codes, shifts)
    below = shifts[0] + low_slope * (code - codes[0])
    above = shifts[-1] + high_slope * (code - codes[-1])
    return np.where(code < codes[0], below, np.where(code > codes[-1], above, inside))


def spine_duty_cycle_error(params, clock_vref, clock_offset_v=0.0):
    """The spine's high time less half the clock period, at a clock_vref code and an extra receiver offset.

    The spine is high from its rise, which the even sampler follows, to its fall, which the odd
    one follows, so the error moves by the fall's shift less the rise's from the reference code.
    """
    base = params.clock_receiver.spine_duty_cycle_error
    return base + clock_shift(params, "odd", clock_vref, clock_offset_v) - clock_shift(params, "even", clock_vref,
                                                                                       clock_offset_v)


def instant(params, sampler, deskew, clock_vref, clock_offset_v=0.0):
    """Pad time a sampler effectively samples for sample 0, on the launch grid (bit n launched at n UI)."""
    deskew = _codes(deskew, "deskew", 0, CODES - 1)
    table = params.sampling.even if _sampler(sampler) == "even" else params.sampling.odd
    return table[deskew] + clock_shift(params, sampler, clock_vref, clock_offset_v)


def threshold(params, sampler, vref, trim, trip_v=None):
    """Pad level at which a sampler's decision turns from 0 to 1: VREF level, trip point and trim."""
    sampler = _sampler(sampler)
    vref = _codes(vref, "vref", 0, CODES - 1)
    trim = _codes(trim, "trim", -TRIM_LIMIT, TRIM_LIMIT)
    trip = params.front_end.trip[sampler] if trip_v is None else np.asarray(trip_v, dtype=float)
    return params.vref_levels[vref] + trip + trim * params.front_end.trim_step[sampler]

