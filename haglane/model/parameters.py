"""Block parameters of one corner"""

import json
import math
from numbers import Integral, Real
from typing import NamedTuple

import numpy as np

from haglane.model.pulse import Record

CODES = 64
SAMPLERS = ("even", "odd")
CLOCK_PERIOD_UI = 2
LARGEST_LADDER_STEP = 0.05


class ParameterError(ValueError):
    """A block parameter file or set that cannot be used."""


class ClockReceiver(NamedTuple):
    codes: np.ndarray
    rise_shift: np.ndarray
    fall_shift: np.ndarray
    volts_per_code: float
    offset: float
    spine_duty_cycle_error: float
    """The spine's high time less half the clock period at the reference clock_vref code."""


class Sampling(NamedTuple):
    clock_vref_code: int
    even: np.ndarray
    odd: np.ndarray


class FrontEnd(NamedTuple):
    pad_to_decision: dict
    trip: dict
    trim_step: dict


class Parameters(NamedTuple):
    """Block parameters of one corner, in seconds and volts."""

    corner: str
    conditions: dict
    ui: float
    victim: Record
    """Victim far-pad response to one 1-UI bit launched at 0, low level removed."""
    victim_run: Record
    """Victim far-pad response to run_length ones, the first launched at 0, on the same axis."""
    run_length: int
    neighbours: tuple
    """Far-end crosstalk at the victim's pad of one bit of the left (a) and right (b) neighbour."""
    low: float
    clock_pad: Record
    """Exactly one 2-UI period of the forwarded clock at its far pad, from a launched 1 bit."""
    clock_receiver: ClockReceiver
    sampling: Sampling
    front_end: FrontEnd
    vref_levels: np.ndarray
    generated_by: str


def _field(section, key, path):
    if not isinstance(section, dict):
        raise ParameterError(f"{path} must be an object")
    if key not in section:
        raise ParameterError(f"{path + '.' if path else ''}{key} is missing")
    return section[key]


def _number(section, key, path, positive=False):
    value = _field(section, key, path)
    name = f"{path + '.' if path else ''}{key}"
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive, not {value!r}")
    return float(value)


def _array(section, key, path, length=None, least=2):
    value = _field(section, key, path)
    name = f"{path + '.' if path else ''}{key}"
    if not isinstance(value, (list, tuple, np.ndarray)) or not all(
            isinstance(item, Real) and not isinstance(item, bool) for item in value):
        raise ParameterError(f"{name} must be a list of numbers")
    array = np.asarray(value, dtype=float)
    if length is not None and array.size != length:
        raise ParameterError(f"{name} holds {array.size} values, not {length}")
    if array.size < least:
        raise ParameterError(f"{name} holds {array.size} values, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds NaN or infinite values")
    return array


def _pair(section, key, path):
    value = _field(section, key, path)
    name = f"{path}.{key}"
    return {sampler: _number(value, sampler, name) for sampler in SAMPLERS}


def _code(section, key, path):
    value = _field(section, key, path)
    if isinstance(value, bool) or not isinstance(value, Integral) or not 0 <= value < CODES:
        raise ParameterError(f"{path}.{key} must be a code from 0 to {CODES - 1}, not {value!r}")
    return int(value)


def check(data):
    """Parameters from the decoded JSON of a block parameter file, every key checked."""
    if not isinstance(data, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    corner = _field(data, "corner", "")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner must be a name, not {corner!r}")
    conditions = _field(data, "conditions", "")
    if not isinstance(conditions, dict):
        raise ParameterError("conditions must be an object")
    conditions = {key: _number(conditions, key, "conditions") for key in conditions}
    ui = _number(data, "ui_s", "", positive=True)
    generated_by = data.get("generated_by", "")

    # check the pulse records
    pulse = _field(data, "pulse", "")
    dt = _number(pulse, "dt_s", "pulse", positive=True)
    start = _number(pulse, "start_s", "pulse")
    victim = _array(pulse, "victim_v", "pulse")
    neighbours = []
    for key in ("neighbour_a_v", "neighbour_b_v"):
        values = _array(pulse, key, "pulse", length=victim.size)
        neighbours.append(Record(start, dt, values))
    low = _number(pulse, "low_v", "pulse")
    if not victim.max() > 0:
        raise ParameterError("pulse.victim_v never rises above the low level")

    # check the run of ones, which must outlast the lone one by the run's extra bits
    length = _field(pulse, "run_length", "pulse")
    if isinstance(length, bool) or not isinstance(length, Integral) or length < 2:
        raise ParameterError(f"pulse.run_length must be a whole number of bits from 2 up, not {length!r}")
    run = _array(pulse, "victim_run_v", "pulse")
    missing = victim.size * dt + (length - 1) * ui - run.size * dt
    if missing > 1e-3 * dt:
        raise ParameterError(f"pulse.victim_run_v is {missing * 1e12:.4g} ps short of the lone one's record "
                             f"and {length - 1} more UI")
    if not run.max() > 0:
        raise ParameterError("pulse.victim_run_v never rises above the low level")

    # require exactly one clock period
    clock = _field(data, "clock_pad", "")
    clock_dt = _number(clock, "dt_s", "clock_pad", positive=True)
    clock_start = _number(clock, "start_s", "clock_pad")
    period = _array(clock, "period_v", "clock_pad")
    covered = period.size * clock_dt
    if abs(covered - CLOCK_PERIOD_UI * ui) > 1e-3 * clock_dt:
        raise ParameterError(f"clock_pad.period_v covers {covered * 1e12:.4g} ps, "
                             f"not one clock period of {CLOCK_PERIOD_UI * ui * 1e12:.4g} ps")

    # read the clock receiver shifts
    receiver = _field(data, "clock_receiver", "")
    receiver_codes = _array(receiver, "codes", "clock_receiver")
    if np.any(np.diff(receiver_codes) <= 0):
        raise ParameterError("clock_receiver.codes must increase")
    rise = _array(receiver, "rise_shift_s", "clock_receiver", length=receiver_codes.size)
    fall = _array(receiver, "fall_shift_s", "clock_receiver", length=receiver_codes.size)

    # Reject a ladder step given in millivolts, because the key says mV while the value is in volts.
    step = _number(receiver, "mv_per_code", "clock_receiver", positive=True)
    if step > LARGEST_LADDER_STEP:
        raise ParameterError(f"clock_receiver.mv_per_code is {step!r}; give the ladder step in volts per code")
    offset = _number(receiver, "offset_v", "clock_receiver")
    spine_error = _number(receiver, "spine_duty_cycle_error_s", "clock_receiver")

    # read sampling and front end
    sampling = _field(data, "sampling", "")
    instants = Sampling(_code(sampling, "clock_vref_code", "sampling"),
                        _array(sampling, "even_s", "sampling", length=CODES),
                        _array(sampling, "odd_s", "sampling", length=CODES))
    front = _field(data, "front_end", "")
    front_end = FrontEnd(_pair(front, "pad_to_decision_s", "front_end"), _pair(front, "trip_v", "front_end"),
                         _pair(front, "trim_step_v", "front_end"))
    for sampler in SAMPLERS:
        if front_end.trim_step[sampler] == 0:
            raise ParameterError(f"front_end.trim_step_v.{sampler} must not be zero")
    levels = _array(_field(data, "vref", ""), "levels_v", "vref", length=CODES)

    return Parameters(corner, conditions, ui, Record(start, dt, victim), Record(start, dt, run), int(length),
                      tuple(neighbours), low, Record(clock_start, clock_dt, period),
                      ClockReceiver(receiver_codes, rise, fall, step, offset, spine_error), instants, front_end, levels,
                      str(generated_by))


def load(path):
    """Parameters from a block parameter file (JSON)."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from None
    try:
        return check(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
