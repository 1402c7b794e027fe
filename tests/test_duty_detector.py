"""Duty-cycle detector threshold: conversion, crossing, worst seed and deck"""

import re

import numpy as np
import pytest

from haglane import duty_detector, offset, spice

VDD = 0.7


def sweep(flip, falling=False, step=25e-6, span=20e-3):
    """A detector transfer curve: the spine level, and an output that flips flip above half the supply."""
    spine = np.arange(VDD / 2 - span, VDD / 2 + span + step / 2, step)
    output = VDD / 2 * (1 + np.tanh((spine - VDD / 2 - flip) / 0.3e-3))
    return spine, (VDD - output) if falling else output


def write_sweep(path, spine, output):
    path.write_text("".join(f" {x:.9e}  {y:.9e}\n" for x, y in zip(spine, output)))


# conversion

def test_one_ps_of_duty_cycle_error_moves_the_spine_average_by_vdd_over_the_period():
    assert duty_detector.duty_error(VDD / 125, VDD) == pytest.approx(1e-12, rel=1e-9)
    assert duty_detector.duty_error(-0.0056, VDD) == pytest.approx(-1e-12, rel=1e-9)
    assert duty_detector.duty_error(0.0056, 0.665) == pytest.approx(1.0526e-12, rel=1e-4)


# threshold

@pytest.mark.parametrize("flip", [4.5e-3, -7.2e-3, 0.0])
def test_the_threshold_is_where_the_output_crosses_half_the_supply(flip):
    spine, output = sweep(flip)
    assert duty_detector.threshold(spine, output, VDD) == pytest.approx(flip, abs=2e-6)


def test_an_output_that_falls_as_the_spine_rises_fails():
    spine, output = sweep(1e-3, falling=True)
    with pytest.raises(ValueError, match="does not flip from low to high"):
        duty_detector.threshold(spine, output, VDD)


def test_an_output_that_never_flips_inside_the_sweep_fails():
    spine, output = sweep(45e-3)
    with pytest.raises(ValueError, match="does not flip"):
        duty_detector.threshold(spine, output, VDD)


def test_an_output_that_crosses_more_than_once_fails():
    spine, output = sweep(-5e-3)
    output = output.copy()
    output[(spine - VDD / 2 > 0) & (spine - VDD / 2 < 1e-3)] = 0.0
    with pytest.raises(ValueError, match="3 times"):
        duty_detector.threshold(spine, output, VDD)


def test_a_sweep_that_is_not_finite_short_or_out_of_order_fails():
    spine, output = sweep(1e-3)
    broken = output.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        duty_detector.threshold(spine, broken, VDD)
    with pytest.raises(ValueError, match="no transfer curve"):
        duty_detector.threshold(spine[:1], output[:1], VDD)
    with pytest.raises(ValueError, match="no transfer curve"):
        duty_detector.threshold(spine, output[:-1], VDD)
    with pytest.raises(ValueError, match="does not rise"):
        duty_detector.threshold(spine[::-1], output, VDD)


def test_a_threshold_file_is_read_and_a_missing_or_garbled_one_fails(tmp_path):
    spine, output = sweep(3e-3)
    write_sweep(tmp_path / "threshold.dat", spine, output)
    assert duty_detector.read_threshold(tmp_path / "threshold.dat", VDD) == pytest.approx(3e-3, abs=2e-6)
    with pytest.raises(ValueError, match="cannot read"):
        duty_detector.read_threshold(tmp_path / "absent.dat", VDD)
    (tmp_path / "garbled.dat").write_text("0.35 0.1\n0.36 zero\n")
    with pytest.raises(ValueError, match="not a table"):
        duty_detector.read_threshold(tmp_path / "garbled.dat", VDD)
    (tmp_path / "two.dat").write_text("".join(f"{x} {y} {y}\n" for x, y in zip(spine, output)))
    with pytest.raises(ValueError, match="2 outputs"):
        duty_detector.read_threshold(tmp_path / "two.dat", VDD)


# seeds

@pytest.mark.parametrize("errors, seed, worst", [({1: 0.5e-12, 2: -0.8e-12, 3: 0.1e-12}, 2, -0.8),
                                                 ({1: -0.8e-12, 2: 0.5e-12, 3: 0.1e-12}, 1, -0.8),
                                                 ({1: 0.3e-12, 2: -0.2e-12, 3: 0.9e-12}, 3, 0.9)])
def test_the_worst_seed_is_the_largest_error_of_either_sign(errors, seed, worst):
    figures = duty_detector.summary(errors)
    assert figures["worst_seed"] == seed
    assert figures["worst_ps"] == pytest.approx(worst)
    assert figures["seeds"] == 3
    assert figures["mean_ps"] == pytest.approx(np.mean(list(errors.values())) * 1e12, abs=1e-3)
    assert figures["sigma_ps"] == pytest.approx(np.std(list(errors.values()), ddof=1) * 1e12, abs=1e-3)


def test_no_seeds_or_a_seed_that_is_not_finite_fails():
    with pytest.raises(ValueError):
        duty_detector.summary({})
    with pytest.raises(ValueError, match="not finite"):
        duty_detector.summary({1: 0.2e-12, 2: float("nan")})


def test_each_seed_draws_every_detector_device_once_and_repeats_its_draws():
    netlist = spice.cells_text(duty_detector.CELLS)
    devices = len(re.findall(r"^N", offset.subcircuits(netlist)["duty_detector"][1], re.M))
    first = duty_detector.seed_deck("* header\n", netlist, 3)
    draws = re.findall(r"delvtrand=\{vt_sigma\*\((-?[0-9.]+)\)\}", first)
    assert len(draws) == devices
    assert len(set(draws)) == devices
    assert duty_detector.seed_deck("* header\n", netlist, 3) == first
    assert duty_detector.seed_deck("* header\n", netlist, 4) != first
    assert re.search(r"^Xdetector spine duty vdd 0 duty_detector__xdetector$", first, re.M)
    assert ".param vt_sigma=11m" in first


def stand_in_run(monkeypatch, log, flip=2e-3):
    def run(deck, folder, name, minutes=None):
        spine, output = sweep(flip)
        folder.mkdir(parents=True, exist_ok=True)
        write_sweep(folder / "threshold.dat", spine, output)
        return log
    monkeypatch.setattr(spice, "run", run)


def test_a_seed_reads_its_threshold_as_a_duty_cycle_error(monkeypatch, tmp_path):
    stand_in_run(monkeypatch, "duty_detector.supply_volts = 0.7\n")
    error = duty_detector.run_seed(tmp_path, "* header\n", spice.cells_text(duty_detector.CELLS), 5, VDD)
    assert error == pytest.approx(2e-3 * 125e-12 / VDD, rel=1e-3)


def test_a_seed_run_at_another_supply_or_without_its_supply_line_fails(monkeypatch, tmp_path):
    netlist = spice.cells_text(duty_detector.CELLS)
    stand_in_run(monkeypatch, "duty_detector.supply_volts = 0.665\n")
    with pytest.raises(ValueError, match="not the corner's"):
        duty_detector.run_seed(tmp_path, "* header\n", netlist, 5, VDD)
    stand_in_run(monkeypatch, "no values here\n")
    with pytest.raises(spice.SimulationError, match="supply_volts"):
        duty_detector.run_seed(tmp_path, "* header\n", netlist, 5, VDD)



# committed records

TOLERANCE_PS = 1.5


def record_values(path):
    text = path.read_text()
    assert "# result: completed" in text, f"{path.name} did not complete"
    return {name: float(value) for name, value in re.findall(r"^duty_detector\.(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_committed_records_decide_every_known_error_and_stay_within_the_tolerance(corner):
    folder = duty_detector.ROOT / "runs" / "blocks"
    bench = record_values(folder / f"duty_detector_{corner}.txt")
    for name in ("output_minus3", "output_minus2p5", "output_minus1"):
        assert bench[name] < 0.1, name
    for name in ("output_plus0p1", "output_plus1", "output_plus3"):
        assert bench[name] > 0.9, name
    assert abs(bench["threshold_ps"]) < TOLERANCE_PS
    seeds = record_values(folder / f"duty_detector_seeds_{corner}.txt")
    assert seeds["seeds"] == len(duty_detector.SEEDS)
    assert abs(seeds["worst_ps"]) < TOLERANCE_PS
    assert "(cells duty_detector)" in (folder / f"duty_detector_seeds_{corner}.txt").read_text()
