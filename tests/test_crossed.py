"""Crossed-corner headers"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest  # noqa: E402

from haglane.spice import CROSSINGS, ROOT, corners, header, setting  # noqa: E402

NAMES = ["vdd", "vddq", "rscale", "cscale", "wire_scale"]


def header_values(text):
    """Every .param and .temp of a header, as lists, so that a repeated name shows."""
    found = {}
    for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M):
        found.setdefault(name, []).append(float(value))
    found["temp"] = [float(value) for value in re.findall(r"^\.temp (\S+)$", text, re.M)]
    return found


@pytest.mark.parametrize("name", ["ss_cold", "ff_hot_low", "ss_passives", "ff_passives"])
def test_header_carries_the_crossing(name):
    print(f"checking the header of {name}")
    text = header(name)
    found = header_values(text)
    wanted = CROSSINGS[name]
    assert found["temp"] == [wanted["temp"]]
    assert found["vdd"] == [wanted["vdd"]]
    for param in NAMES[1:]:
        assert found[param] == [wanted["params"][param]], param
    assert sorted(found) == sorted(NAMES + ["temp"])
    assert f"7nm_{wanted['process'].upper()}.pm" in text


def test_crossings_stay_inside_the_locked_ranges():
    locked = corners()
    for name, crossing in CROSSINGS.items():
        print(f"checking the range of {name}")
        assert crossing["process"] in {corner["process"] for corner in locked.values()}
        for key in ("vdd", "temp"):
            span = [corner[key] for corner in locked.values()]
            assert min(span) <= crossing[key] <= max(span), (name, key)
        for key in NAMES[1:]:
            span = [corner["params"][key] for corner in locked.values()]
            assert min(span) <= crossing["params"][key] <= max(span), (name, key)

        # a crossing must differ from every locked corner
        for corner in locked.values():
            same = (corner["process"], corner["vdd"], corner["temp"], corner["params"])
            assert same != (crossing["process"], crossing["vdd"], crossing["temp"], crossing["params"]), name


def test_locked_corner_header_is_unchanged():
    for name, corner in corners().items():
        found = header_values(header(name))
        assert found["temp"] == [corner["temp"]]
        assert found["vdd"] == [corner["vdd"]]
        for param in NAMES[1:]:
            assert found[param] == [corner["params"][param]]


def test_unknown_name_fails():
    with pytest.raises(ValueError, match="nokit"):
        header("nokit")
    with pytest.raises(ValueError):
        setting("ss_warm")


def test_command_line_refuses_unknown_name(tmp_path):
    print("running haglane.spice with an unknown corner")
    done = subprocess.run([sys.executable, "-m", "haglane.spice", "benches/pad.sp", "--corner", "nokit",
                           "--cells", "pad", "termination", "--dir", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert not (tmp_path / "run").exists()


# row benches outside the sign-off

@pytest.mark.parametrize("name", ["ss_cold", "ff_hot_low", "ss_passives", "ff_passives"])
def test_a_bench_at_a_crossing_takes_its_settings_and_header(name, tmp_path, monkeypatch):
    from haglane import blocks

    for variable in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDQ", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE",
                     "SIGNOFF_WIRE_SCALE"):
        monkeypatch.delenv(variable, raising=False)
    print(f"building a bench at {name}")
    bench = blocks.Bench(name, tmp_path / name)
    wanted = CROSSINGS[name]
    assert (bench.vdd, bench.temp) == (wanted["vdd"], wanted["temp"])
    assert (bench.vddq, bench.rscale, bench.cscale, bench.wire_scale) == tuple(
        wanted["params"][key] for key in ("vddq", "rscale", "cscale", "wire_scale"))
    assert bench.header.read_text() == header(name)


def test_a_bench_at_an_unknown_name_fails_before_making_its_folder(tmp_path):
    from haglane import blocks

    with pytest.raises(ValueError, match="nokit"):
        blocks.Bench("nokit", tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("module", [["haglane.bench", "lane"], ["haglane.offset"], ["haglane.deskew"],
                                    ["haglane.xtalk"]])
def test_row_bench_command_lines_refuse_an_unknown_name(module, tmp_path):
    print(f"running {' '.join(module)} with an unknown corner")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", *module, "--corner", "nokit", "--dir", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "no corner or crossing named 'nokit'" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "run").exists()
