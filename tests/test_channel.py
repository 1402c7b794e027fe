"""Interposer channel tests"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import check, generate  # noqa: E402  (before numpy, to hold BLAS to one thread)
from haglane.spice import SimulationError  # noqa: E402

import numpy as np  # noqa: E402
import pytest  # noqa: E402

GOOD = {
    "channel.loss_db_8ghz": 2.0,
    "channel.fext_db_8ghz_a": -22.0,
    "channel.fext_db_8ghz_b": -22.0,
    "channel.pulse_error_pct": 1.0,
    "channel.ac_error_db": 0.01,
}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    print(f"running the channel decks in {folder}")
    results, *_ = check.measure(folder)
    return results


# Figures from ngspice

def test_line_loss(measured):
    assert measured["channel.loss_db_8ghz"] == pytest.approx(2.0, abs=0.1)


def test_crosstalk_from_each_neighbour(measured):
    assert measured["channel.fext_db_8ghz_a"] == pytest.approx(-22.0, abs=0.5)
    assert measured["channel.fext_db_8ghz_b"] == pytest.approx(-22.0, abs=0.5)


def test_pulse_matches_model(measured):
    assert measured["channel.pulse_error_pct"] < 5.0
    assert measured["channel.ac_error_db"] < 0.02


def test_check_passes(measured):
    assert check.failures(measured) == []


# Model and netlist

def test_netlist_is_generated_from_current_values():
    assert generate.OUTPUT.read_text() == generate.netlist()


def test_netlist_ports():
    text = generate.netlist()
    assert ".subckt channel in_a in_v in_b out_a out_v out_b vss\n" in text
    assert ".subckt channel_single in out vss\n" in text
    elements = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("rscale" in line or "cscale" in line for line in elements)


def test_coupled_solver_agrees_with_distributed_circuit():
    frequency = np.linspace(0.1e9, 40e9, 50)
    coupled = generate.line_s_parameters(frequency, 1)
    single = generate.single_network(frequency).s
    assert np.max(np.abs(coupled - single)) < 1e-6


def test_model_figures():
    figures = generate.figures()
    assert figures["z0_ohm"] == pytest.approx(50, abs=2.5)
    assert figures["section_delay_ps"] <= 0.5
    assert figures["loss_db"] == pytest.approx(2.0, abs=0.05)
    assert figures["fext_db_a"] == pytest.approx(-22.0, abs=0.2)


def test_resistance_rises_as_root_frequency():
    onset = generate.SKIN_ONSET
    ratio = generate.series_impedance(50e9).real / generate.series_impedance(12.5e9).real
    assert ratio == pytest.approx(np.sqrt((onset + 50e9) / (onset + 12.5e9)), rel=0.05)


def test_line_at_dc_is_its_resistance():
    s21 = generate.channel_network([0.0]).s[0, 4, 1]
    resistance = generate.RESISTANCE_DC * generate.LENGTH
    assert abs(s21) == pytest.approx(100 / (100 + resistance), rel=1e-6)


# Measurement functions

def test_pulse_error_of_known_offsets():
    time = np.linspace(0, 200e-12, 801)
    reference = check.trapezoid(time)
    assert check.pulse_error(reference, reference) == 0
    assert check.pulse_error(reference, reference + 0.1) == pytest.approx(10)
    assert check.pulse_error(reference, 2 * reference) == pytest.approx(100)


def test_pulse_error_takes_the_worst_sign_in_either_order():
    reference = np.array([0.0, 1.0, 0.5, 0.0])
    low, high = np.array([0.0, 0.97, 0.5, 0.0]), np.array([0.0, 1.0, 0.58, 0.0])
    assert check.pulse_error(reference, low) == pytest.approx(3)
    assert check.pulse_error(reference, high) == pytest.approx(8)
    assert check.pulse_error(reference, reference - (high - reference)) == pytest.approx(8)


def test_trapezoid_width_at_half_height():
    time = np.arange(0, 150e-12, 0.05e-12)
    above = time[check.trapezoid(time) >= 0.5]
    assert above[-1] - above[0] == pytest.approx(62.5e-12, abs=0.1e-12)


def test_failures_name_each_figure_out_of_limit():
    assert check.failures(GOOD) == []
    for name, value in [("channel.loss_db_8ghz", 2.2), ("channel.loss_db_8ghz", 1.8),
                        ("channel.fext_db_8ghz_a", -21.3), ("channel.fext_db_8ghz_b", -22.6),
                        ("channel.pulse_error_pct", 5.0), ("channel.ac_error_db", 0.05),
                        ("channel.loss_db_8ghz", float("nan"))]:
        assert len(check.failures(dict(GOOD, **{name: value}))) == 1, name


# Missing or garbled input

def test_missing_measure_raises():
    log = "victim_db = -2.0\nfext_a_db = -22.0\nsingle_db = -1.8\n"
    with pytest.raises(SimulationError, match="fext_b_db"):
        check.measures(log)


def test_failed_measure_raises():
    log = "victim_db = -2.0\nfext_a_db = -22.0\nfext_b_db = -22.0\nsingle_db = -1.8\nmeas ac fext_b_db failed!\n"
    with pytest.raises(SimulationError):
        check.measures(log)


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(SimulationError, match="not written"):
        check.read_table(path, 2)
    path.write_text("1e-12 0.1\n2e-12 oops\n")
    with pytest.raises(SimulationError, match="garbled"):
        check.read_table(path, 2)
    path.write_text("1e-12 0.1 0.2\n2e-12 0.3 0.4\n")
    with pytest.raises(SimulationError, match="shape"):
        check.read_table(path, 2)
    path.write_text("1e-12 0.1\n2e-12 nan\n")
    with pytest.raises(SimulationError, match="finite"):
        check.read_table(path, 2)


def test_pulse_error_rejects_mismatched_input():
    with pytest.raises(ValueError):
        check.pulse_error(np.ones(10), np.ones(9))
    with pytest.raises(ValueError):
        check.pulse_error(np.zeros(10), np.zeros(10))
    with pytest.raises(ValueError):
        check.pulse_error(np.ones(10), np.full(10, np.nan))
