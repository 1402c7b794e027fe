"""Model parameter file tests"""

import json

import numpy as np
import pytest

from haglane.model import parameters, synthetic
from haglane.model.parameters import ParameterError


def write(folder, data, name="block.json"):
    path = folder / name
    path.write_text(json.dumps(data))
    return path


def test_synthetic_set_loads(tmp_path):
    params = parameters.load(write(tmp_path, synthetic.parameter_set(corner="ss")))
    print(f"loaded {params.corner}: {params.victim.values.size} pulse samples")
    assert params.corner == "ss"
    assert params.ui == pytest.approx(62.5e-12)
    assert params.victim.values.size == params.neighbours[1].values.size == synthetic.SAMPLES
    assert params.sampling.even.size == params.sampling.odd.size == params.vref_levels.size == 64
    assert params.clock_pad.values.size * params.clock_pad.dt == pytest.approx(2 * params.ui)
    assert params.front_end.trim_step["odd"] == pytest.approx(2e-3)


@pytest.mark.parametrize("path", [("ui_s",), ("pulse", "victim_v"), ("pulse", "neighbour_b_v"), ("pulse", "low_v"),
                                  ("pulse", "run_length"), ("pulse", "victim_run_v"),
                                  ("clock_pad", "period_v"), ("clock_receiver", "mv_per_code"),
                                  ("clock_receiver", "spine_duty_cycle_error_s"),
                                  ("sampling", "odd_s"), ("sampling", "clock_vref_code"),
                                  ("front_end", "trim_step_v"), ("vref",), ("vref", "levels_v")])
def test_missing_key_is_named(tmp_path, path):
    data = synthetic.parameter_set()
    section = data
    for key in path[:-1]:
        section = section[key]
    del section[path[-1]]
    with pytest.raises(ParameterError, match=path[-1]):
        parameters.load(write(tmp_path, data))


def test_missing_sampler_is_named():
    data = synthetic.parameter_set()
    del data["front_end"]["trip_v"]["odd"]
    with pytest.raises(ParameterError, match=r"front_end\.trip_v.*odd"):
        parameters.check(data)


@pytest.mark.parametrize("section, key, length", [("sampling", "even_s", 63), ("sampling", "odd_s", 65),
                                                  ("vref", "levels_v", 32), ("pulse", "neighbour_a_v", 2399)])
def test_wrong_length_is_named(section, key, length):
    data = synthetic.parameter_set()
    values = data[section][key]
    data[section][key] = (values * 2)[:length]
    with pytest.raises(ParameterError, match=f"{section}.{key}"):
        parameters.check(data)


@pytest.mark.parametrize("section, key", [("pulse", "victim_v"), ("pulse", "victim_run_v"), ("sampling", "even_s"),
                                          ("vref", "levels_v")])
@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_value_is_named(tmp_path, section, key, bad):
    data = synthetic.parameter_set()
    data[section][key][5] = bad
    with pytest.raises(ParameterError, match=f"{section}.{key}"):
        parameters.load(write(tmp_path, data))


def test_non_finite_scalar_and_text_are_refused():
    data = synthetic.parameter_set()
    data["front_end"]["trim_step_v"]["even"] = float("nan")
    with pytest.raises(ParameterError, match="trim_step_v.even"):
        parameters.check(data)
    data = synthetic.parameter_set()
    data["front_end"]["trip_v"]["odd"] = "0.01"
    with pytest.raises(ParameterError, match="trip_v.odd"):
        parameters.check(data)


@pytest.mark.parametrize("change", [-1, 1])
def test_clock_pad_must_be_exactly_one_period(change):
    data = synthetic.parameter_set()
    period = data["clock_pad"]["period_v"]
    data["clock_pad"]["period_v"] = period[:-1] if change < 0 else period + period[:1]
    with pytest.raises(ParameterError, match="clock_pad.period_v"):
        parameters.check(data)


def test_ladder_step_given_in_millivolts_is_refused():
    data = synthetic.parameter_set()
    data["clock_receiver"]["mv_per_code"] = 4.0
    with pytest.raises(ParameterError, match="mv_per_code"):
        parameters.check(data)


def test_zero_trim_step_and_bad_code_are_refused():
    data = synthetic.parameter_set()
    data["front_end"]["trim_step_v"]["odd"] = 0
    with pytest.raises(ParameterError, match="trim_step_v.odd"):
        parameters.check(data)
    data = synthetic.parameter_set()
    data["sampling"]["clock_vref_code"] = 64
    with pytest.raises(ParameterError, match="clock_vref_code"):
        parameters.check(data)


def test_garbled_and_missing_files_raise(tmp_path):
    text = json.dumps(synthetic.parameter_set())
    cut = tmp_path / "cut.json"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(ParameterError, match="not valid JSON"):
        parameters.load(cut)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2, 3]")
    with pytest.raises(ParameterError, match="one JSON object"):
        parameters.load(listed)
    with pytest.raises(ParameterError, match="cannot read"):
        parameters.load(tmp_path / "absent.json")


def test_loaded_arrays_match_the_file(tmp_path):
    data = synthetic.parameter_set()
    params = parameters.load(write(tmp_path, data))
    assert np.array_equal(params.sampling.even, data["sampling"]["even_s"])
    assert np.array_equal(params.clock_receiver.fall_shift, data["clock_receiver"]["fall_shift_s"])
    assert params.victim.start == data["pulse"]["start_s"]


def test_a_run_record_short_of_its_extra_bits_fails():
    data = synthetic.parameter_set()
    parameters.check(data)
    data["pulse"]["victim_run_v"] = data["pulse"]["victim_run_v"][:-1]
    with pytest.raises(ParameterError, match=r"pulse\.victim_run_v is 0\.5 ps short"):
        parameters.check(data)
    data = synthetic.parameter_set()
    data["pulse"]["run_length"] = 4
    with pytest.raises(ParameterError, match="victim_run_v is 62.5 ps short"):
        parameters.check(data)


@pytest.mark.parametrize("length", [1, 3.0, True, "3"])
def test_a_run_length_that_is_not_a_whole_number_from_two_fails(length):
    data = synthetic.parameter_set()
    data["pulse"]["run_length"] = length
    with pytest.raises(ParameterError, match="pulse.run_length"):
        parameters.check(data)


def test_a_run_record_that_never_rises_fails():
    data = synthetic.parameter_set()
    data["pulse"]["victim_run_v"] = [0.0] * len(data["pulse"]["victim_run_v"])
    with pytest.raises(ParameterError, match="victim_run_v never rises"):
        parameters.check(data)


def test_the_run_is_loaded_on_the_victims_axis(tmp_path):
    data = synthetic.parameter_set()
    params = parameters.load(write(tmp_path, data))
    assert params.run_length == synthetic.RUN_LENGTH
    assert params.victim_run.start == params.victim.start and params.victim_run.dt == params.victim.dt
    assert np.array_equal(params.victim_run.values, data["pulse"]["victim_run_v"])
