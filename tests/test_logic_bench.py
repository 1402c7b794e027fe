"""Logic bench set-up tests"""

import os

import pytest

from tb import logic_bench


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
