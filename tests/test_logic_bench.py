"""Logic bench set-up tests"""

import os

import numpy as np
import pytest

from tb import cases, logic_bench


def fake_verilator(folder, monkeypatch, output, status=0):
    script = folder / "verilator"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_verilator_version_is_read_from_its_banner(tmp_path, monkeypatch):
    fake_verilator(tmp_path, monkeypatch, "Verilator 5.046 2026-02-28 rev conda-forge build 0")
    assert logic_bench.verilator_version() == (5, 46)


@pytest.mark.parametrize("output, status", [("verilator: command not understood", 0),
                                            ("Verilator 5.046 2026-02-28", 1), ("", 0)])
def test_a_garbled_or_failed_version_stops_the_bench(tmp_path, monkeypatch, output, status):
    fake_verilator(tmp_path, monkeypatch, output, status)
    with pytest.raises(RuntimeError, match="verilator --version"):
        logic_bench.verilator_version()


def test_a_missing_verilator_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not on PATH"):
        logic_bench.verilator_version()


def test_a_verilator_too_old_for_cocotb_stops_the_build(tmp_path, monkeypatch):
    fake_verilator(tmp_path, monkeypatch, "Verilator 5.032 2025-01-01 rev (Debian 5.032-1+b2)")
    with pytest.raises(RuntimeError, match="5.032 is older than the 5.036"):
        logic_bench.build_verilator(tmp_path / "build")
    assert not (tmp_path / "build").exists()


def spine_case(error, detector_error=cases.DETECTOR_ERROR):
    params = cases.model_parameters("ss")
    offset = cases.offset_for_spine_error(params, error)
    return params, cases.Case("spine", "ss", cases.legal_skews(), cases.spread_trips(params), clock_offset=offset,
                              detector_error=detector_error)


def walked(params, case):
    """The code where the walk of step 2 stops, taken from the pin model's detector."""
    model = cases.pin_model(case)
    code = cases.CLOCK_VREF_RESET
    up = model.duty_high(code)
    while model.duty_high(code) == up:
        code += 1 if up else -1
    return code


@pytest.mark.parametrize("error", [25e-12, -25e-12])
def test_the_offset_found_gives_the_spine_error_asked_for(error):
    params, case = spine_case(error)
    found = cases.sampling.spine_duty_cycle_error(params, cases.CLOCK_VREF_RESET, case.clock_offset)
    print(f"{error * 1e12:+.0f} ps at code 24 from {case.clock_offset * 1e3:+.2f} mV")
    assert found == pytest.approx(error, abs=1e-15)

    # a longer high phase needs a receiver offset like a lower clock_vref
    assert np.sign(case.clock_offset) == -np.sign(error)


def test_an_error_out_of_reach_has_no_offset():
    with pytest.raises(ValueError, match="no offset"):
        cases.offset_for_spine_error(cases.model_parameters("ss"), 1e-9)


def test_one_code_is_worth_the_larger_step_either_side():
    params = cases.model_parameters("ss")
    errors = cases.sampling.spine_duty_cycle_error(params, np.array([21, 22, 23]))
    expected = max(abs(errors[1] - errors[0]), abs(errors[2] - errors[1]))
    print(f"one code at 22 is worth {expected * 1e12:.3f} ps at ss")
    assert cases.code_worth(params, 22, 0.0) == pytest.approx(expected, abs=1e-16)
    assert 2.5e-12 < cases.code_worth(params, 24, 0.0) < 4e-12


@pytest.mark.parametrize("error", [25e-12, -25e-12])
def test_the_spine_check_fails_the_reset_code_and_passes_the_walked_one(error):
    params, case = spine_case(error)
    code = walked(params, case)
    print(f"{error * 1e12:+.0f} ps: the walk stops at clock_vref {code}")
    assert cases.spine_check(case, {"clock_vref_steps": [(2, 24), (3, code), (4, code), (5, code), (6, 24)]}) == []
    reset = cases.spine_check(case, {"clock_vref_steps": [(2, 24), (3, 24), (4, 24), (5, 24)]})
    assert len(reset) == 1 and "clock_vref 24" in reset[0]

    # a bad code fails whichever order it comes in
    for order in ([24, code], [code, 24]):
        changes = [(3, order[0]), (4, order[1])]
        assert len(cases.spine_check(case, {"clock_vref_steps": changes})) == 1


def test_the_spine_check_fails_what_it_cannot_judge():
    _, case = spine_case(25e-12)
    assert cases.spine_check(case, {}) == ["the training recorded no clock_vref changes"]
    assert cases.spine_check(case, {"clock_vref_steps": [(1, 24), (2, 24), (8, 24)]}) == [
        "no clock_vref was held in steps 3 to 5"]
    code = walked(*spine_case(25e-12))
    limited = cases.spine_check(case, {"clock_vref_steps": [(3, code)], "duty_limit": True})
    assert limited == ["the duty-cycle walk stopped at a rail or its step bound"]
