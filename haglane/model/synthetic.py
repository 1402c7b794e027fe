"""Synthetic block parameters of simple shape"""

import argparse
import json

import numpy as np
from scipy.signal import lfilter

UI = 62.5e-12
DT = 0.5e-12
START = -100e-12
SAMPLES = 2400
ZERO_SKEW_CODE = 28
CODE_STEP = 2.2e-12
CLOCK_VREF_CODE = 24
RECEIVER_CODES = [16, 20, 24, 28, 32]
EDGE_SHIFT_PER_CODE = 0.6e-12
RUN_LENGTH = 3


def time_axis(start=START, dt=DT, samples=SAMPLES):
    return start + dt * np.arange(samples)


def line_pulse(amplitude=0.2, delay=30e-12, poles=(25e-12, 15e-12), start=START, dt=DT, samples=SAMPLES):
    """A 1-UI bit through a flight delay and real poles, sampled like a bench record."""
    time = time_axis(start, dt, samples)
    fine = dt / 10
    moments = np.arange(start, time[-1] + fine, fine)
    shape = ((moments >= delay) & (moments < delay + UI)).astype(float)
    for pole in poles:
        factor = fine / (pole + fine)
        shape = lfilter([factor], [1.0, factor - 1.0], shape)
    return amplitude * np.interp(time, moments, shape)


def far_end_crosstalk(victim, peak=0.015):
    """Far-end crosstalk of a neighbour's bit: the derivative of its pulse, scaled to a peak."""
    slope = np.gradient(victim)
    return peak * slope / np.abs(slope).max()


def linear_run(victim, length=RUN_LENGTH, dt=DT):
    """A run of ones through a linear system: the pulse repeated every UI, on an axis longer by the extra bits."""
    steps = int(round(UI / dt))
    run = np.zeros(victim.size + (length - 1) * steps)
    for bit in range(length):
        run[bit * steps:bit * steps + victim.size] += victim
    return run


def lifted_run(victim, lift=0.02, length=RUN_LENGTH, dt=DT):
    """A run that settles lift above the linear one from its second bit on, and keeps it a UI into its fall."""
    run = linear_run(victim, length, dt)
    time = time_axis(dt=dt, samples=run.size) - START
    rise, fall = 2.5 * UI, (length + 3) * UI
    return run + lift * np.clip(np.minimum(time - rise, fall - time) / UI, 0, 1)


def clock_period(victim, low, start=START, dt=DT):
    """One 2-UI period of 1010 at the far pad, from the victim pulse, starting at a launched 1."""
    moments = np.arange(0, 2 * UI - dt / 2, dt)
    time = time_axis(start, dt, victim.size)
    level = np.full(moments.size, low)
    for bit in range(-40, 1):
        level += np.interp(moments - 2 * bit * UI, time, victim, left=0.0, right=0.0)
    return level


def parameter_set(victim=None, neighbour_a=None, neighbour_b=None, low=0.0, trip=(0.0, 0.0),
                  trim_step=(2e-3, 2e-3), centre=None, corner="tt", run=None):
    """A parameter set in the layout of a block parameter file, as a dict ready for JSON.

    Given records must lie on time_axis(), and the run of RUN_LENGTH ones on an axis longer by the
    extra bits, by default the victim's run through a linear system. The even sampler's instant at
    the zero-skew code lies on the centre of bit 2 (by default the middle of the victim pulse's
    half-height span), and every deskew code moves it by CODE_STEP.
    """
    victim = line_pulse() if victim is None else np.asarray(victim, dtype=float)
    run = linear_run(victim) if run is None else np.asarray(run, dtype=float)
    neighbour_a = far_end_crosstalk(victim) if neighbour_a is None else np.asarray(neighbour_a, dtype=float)
    neighbour_b = far_end_crosstalk(victim) if neighbour_b is None else np.asarray(neighbour_b, dtype=float)
    if centre is None:
        above = np.flatnonzero(victim >= 0.5 * victim.max())
        centre = START + DT * 0.5 * (above[0] + above[-1])
    even = centre + 2 * UI + CODE_STEP * (np.arange(64) - ZERO_SKEW_CODE)
    shifts = EDGE_SHIFT_PER_CODE * (np.array(RECEIVER_CODES) - CLOCK_VREF_CODE)
    return {
        "generated_by": "haglane.model.synthetic (synthetic shapes, not a simulation)",
        "corner": corner,
        "conditions": {"vdd": 0.7, "vddq": 0.4, "temp": 25, "rscale": 1, "cscale": 1, "wire_scale": 1},
        "ui_s": UI,
        "pulse": {"dt_s": DT, "start_s": START, "victim_v": victim.tolist(), "run_length": RUN_LENGTH,
                  "victim_run_v": run.tolist(), "neighbour_a_v": neighbour_a.tolist(),
                  "neighbour_b_v": neighbour_b.tolist(), "low_v": low},
        "clock_pad": {"dt_s": DT, "start_s": 0.0, "period_v": clock_period(victim, low).tolist()},
        "clock_receiver": {"codes": RECEIVER_CODES, "rise_shift_s": shifts.tolist(),
                           "fall_shift_s": (-shifts).tolist(), "mv_per_code": 4e-3, "offset_v": 0.0,
                           "spine_duty_cycle_error_s": 0.0},
        "sampling": {"clock_vref_code": CLOCK_VREF_CODE, "even_s": even.tolist(), "odd_s": (even + UI).tolist()},
        "front_end": {"pad_to_decision_s": {"even": 3e-12, "odd": 3e-12},
                      "trip_v": {"even": trip[0], "odd": trip[1]},
                      "trim_step_v": {"even": trim_step[0], "odd": trim_step[1]}},
        "vref": {"levels_v": (4e-3 * np.arange(64)).tolist()},
    }


def main():
    parser = argparse.ArgumentParser(description="write a synthetic block parameter file")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    with open(args.out, "w") as handle:
        json.dump(parameter_set(), handle)
    print(f"# wrote {args.out}")


if __name__ == "__main__":
    main()
