"""Front-end timing and offset measurements"""

import numpy as np
import pytest

from haglane import frontend
from haglane.stimulus import CLOCK_PERIOD

VDD = 0.7
VREF = 0.095


def steps_and_decisions(delay, edges, first_level=0.0):
    """A pad stepping before each edge, and a sampler that sees it only if it came delay ahead."""
    time = np.arange(0, edges[-1] + 2 * CLOCK_PERIOD, 0.25e-12)
    pad = np.full(time.size, first_level)
    output = np.zeros(time.size)
    level = first_level
    for step, edge in enumerate(edges):
        lead = frontend.APERTURE_FIRST + step * frontend.APERTURE_STEP
        new = frontend.PAD_HIGH - level
        pad[time >= edge - lead] = new
        decided = new if lead > delay else level
        output[(time >= edge + 20e-12) & (time < edge + CLOCK_PERIOD + 20e-12)] = VDD * (decided > VREF)
        level = new
    return time, pad, output


def test_aperture_finds_a_known_delay():
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.APERTURE_STEPS)
    for delay in (10e-12, 31e-12):
        time, pad, output = steps_and_decisions(delay, edges)
        found = frontend.aperture(time, pad, output, edges, VREF, VDD)
        assert found == pytest.approx(delay, abs=frontend.APERTURE_STEP)


def test_aperture_fails_outside_the_sweep():
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.APERTURE_STEPS)
    time, pad, output = steps_and_decisions(500e-12, edges)
    with pytest.raises(ValueError, match="outside the sweep"):
        frontend.aperture(time, pad, output, edges, VREF, VDD)


def test_aperture_fails_when_decisions_disagree_too_often():
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.APERTURE_STEPS)
    time, pad, output = steps_and_decisions(20e-12, edges)
    output = np.where(time > edges[-frontend.FUZZY_STEPS - 2], VDD - output, output)
    with pytest.raises(ValueError, match="disagree"):
        frontend.aperture(time, pad, output, edges, VREF, VDD)


def test_aperture_takes_one_stray_decision_near_the_threshold():
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.APERTURE_STEPS)
    time, pad, output = steps_and_decisions(20e-12, edges)
    stray = int((20e-12 - frontend.APERTURE_FIRST) / frontend.APERTURE_STEP) + 1
    window = (time >= edges[stray] + 20e-12) & (time < edges[stray] + CLOCK_PERIOD + 20e-12)
    output = np.where(window, VDD - output, output)
    found = frontend.aperture(time, pad, output, edges, VREF, VDD)
    assert found == pytest.approx(20e-12, abs=2 * frontend.APERTURE_STEP)


def ramp(offset, edges):
    time = np.arange(edges[0] - CLOCK_PERIOD, edges[-1] + 2 * CLOCK_PERIOD, 0.5e-12)
    pad = np.interp(time, [edges[0] - CLOCK_PERIOD / 2, edges[-1] + CLOCK_PERIOD / 2],
                    [VREF - frontend.RAMP_SPAN / 2, VREF + frontend.RAMP_SPAN / 2])
    output = np.zeros(time.size)
    for edge in edges:
        window = (time >= edge + 20e-12) & (time < edge + CLOCK_PERIOD + 20e-12)
        output[window] = VDD * (np.interp(edge, time, pad) > VREF + offset)
    return time, pad, output


@pytest.mark.parametrize("offset", [-7e-3, 4e-3])
def test_trip_point_reads_the_offset_with_its_sign(offset):
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.RAMP_STEPS)
    time, pad, output = ramp(offset, edges)
    step = frontend.RAMP_SPAN / frontend.RAMP_STEPS
    assert frontend.trip_point(time, pad, output, edges, VDD) - VREF == pytest.approx(offset, abs=step)


def test_trip_point_fails_when_the_ramp_never_turns():
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.RAMP_STEPS)
    time, pad, output = ramp(50e-3, edges)
    with pytest.raises(ValueError, match="one turn"):
        frontend.trip_point(time, pad, output, edges, VDD)


def test_marginal_output_fails():
    edges = 1e-9 + CLOCK_PERIOD * np.arange(frontend.RAMP_STEPS)
    time, pad, output = ramp(0.0, edges)
    with pytest.raises(ValueError, match="marginal"):
        frontend.trip_point(time, pad, np.full(time.size, VDD / 2), edges, VDD)
