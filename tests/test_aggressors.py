"""Neighbour pulses from the product's driver"""

import numpy as np
import pytest

from haglane import aggressors
from haglane.blocks import NEIGHBOUR_RECORD, SAMPLE, launch
from haglane.stimulus import UI

STEP = 0.25e-12
LATENCY = 700e-12
FLIGHT = 60e-12
START = 600e-12
LENGTH = 1050


def bump(time, centre, height, width=15e-12):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def edge(time, moment, high, low=0.0, rise=10e-12):
    return low + (high - low) * np.clip((time - moment) / rise + 0.5, 0, 1)


def waves(a=(5e-3, -5e-3), b=(3e-3, -7e-3)):
    """Near pads with one lone bit each and a far pad with the victim's pulse and two doublets."""
    time = np.arange(0, launch(aggressors.B_BIT) + 1.4e-9, STEP)
    near = {}
    for name, bit in (("v", aggressors.VICTIM_BIT), ("a", aggressors.A_BIT), ("b", aggressors.B_BIT)):
        arrival = launch(bit) + LATENCY
        near[name] = edge(time, arrival, 0.2) - edge(time, arrival + UI, 0.2)
    far = 1e-3 + bump(time, launch(aggressors.VICTIM_BIT) + LATENCY + FLIGHT, 0.16)
    for bit, (high, low) in ((aggressors.A_BIT, a), (aggressors.B_BIT, b)):
        centre = launch(bit) + LATENCY + FLIGHT
        far += bump(time, centre - 10e-12, high, 6e-12) + bump(time, centre + 10e-12, low, 6e-12)
    return time, near["v"], near["a"], near["b"], far


def test_each_neighbour_keeps_its_own_doublet_on_the_victim_axis():
    found = aggressors.records(*waves(), START, LENGTH)
    assert found["latency"] == pytest.approx(LATENCY, abs=0.3e-12)
    assert found["low"] == pytest.approx(1e-3, abs=1e-6)
    a, b = found["records"]["a"], found["records"]["b"]
    assert a.size == b.size == LENGTH
    assert a.max() == pytest.approx(5e-3, rel=0.02) and a.min() == pytest.approx(-5e-3, rel=0.02)
    assert b.max() == pytest.approx(3e-3, rel=0.02) and b.min() == pytest.approx(-7e-3, rel=0.02)

    # the positive lobe comes first, FLIGHT less 10 ps after the nominal launch plus the latency
    expected = (LATENCY + FLIGHT - 10e-12 - START) / SAMPLE
    assert int(np.argmax(a)) == pytest.approx(expected, abs=2)
    assert int(np.argmin(b)) == pytest.approx(expected + 20e-12 / SAMPLE, abs=2)
    assert not np.any(a[int(NEIGHBOUR_RECORD / SAMPLE):])


def test_swapped_neighbours_swap_their_records():
    time, near_v, near_a, near_b, far = waves(a=(3e-3, -7e-3), b=(5e-3, -5e-3))
    found = aggressors.records(time, near_v, near_a, near_b, far, START, LENGTH)
    assert found["records"]["a"].min() == pytest.approx(-7e-3, rel=0.02)
    assert found["records"]["b"].min() == pytest.approx(-5e-3, rel=0.02)


def test_a_neighbour_that_never_switches_fails():
    time, near_v, near_a, near_b, far = waves()
    with pytest.raises(ValueError, match="crossings"):
        aggressors.records(time, near_v, near_a, np.zeros_like(near_b), far, START, LENGTH)


def test_a_record_that_is_cut_off_fails():
    with pytest.raises(ValueError, match="first UI"):
        aggressors.records(*waves(), START + 140e-12, LENGTH)


def test_a_garbled_or_short_waveform_fails():
    time, near_v, near_a, near_b, far = waves()
    far[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        aggressors.records(time, near_v, near_a, near_b, far, START, LENGTH)
    with pytest.raises(ValueError, match="missing"):
        aggressors.records(time, near_v[:-5], near_a, near_b, far, START, LENGTH)


def test_driven_replaces_only_the_neighbours(monkeypatch):
    record = {"ui_s": UI, "pulse": {"start_s": START, "victim_v": [0.0, 0.1, 0.0], "neighbour_a_v": [0.0] * 3,
                                    "neighbour_b_v": [0.0] * 3, "low_v": 1e-3}}
    found = {"records": {"a": np.array([0.0, 4e-3, -2e-3]), "b": np.array([0.0, -6e-3, 1e-3])}, "start": START}
    monkeypatch.setattr(aggressors, "measure", lambda bench, start, length: found)
    changed, figures = aggressors.driven(None, record)
    assert changed["pulse"]["victim_v"] == [0.0, 0.1, 0.0]
    assert changed["pulse"]["neighbour_a_v"] == [0.0, 4e-3, -2e-3]
    assert changed["pulse"]["neighbour_b_v"] == [0.0, -6e-3, 1e-3]
    assert record["pulse"]["neighbour_a_v"] == [0.0] * 3
    assert figures["driver_crosstalk_a_high_mv"] == 4.0 and figures["driver_crosstalk_b_low_mv"] == -6.0

    # a victim that arrives elsewhere than in the pulse deck fails
    found["start"] = START + 10e-12
    with pytest.raises(ValueError, match="off the pulse deck"):
        aggressors.driven(None, record)
