"""Logic bench: training cases on the pin model in Verilator, and the reset test in Icarus"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import cases  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "tb" / "harness.sv"
ACCESS = ROOT / "tb" / "harness.vlt"
SIMULATORS = ("verilator", "icarus")
VERILATOR_OLDEST = (5, 36)


def build(folder):
    """Compile the logic and the harness for cocotb on Icarus."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, HARNESS], hdl_toplevel="harness", build_dir=folder,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    return runner


def verilator_version():
    """The version of the verilator on PATH, as (major, minor)."""
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not on PATH")
    done = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    found = re.match(r"Verilator (\d+)\.(\d+)", done.stdout)
    if done.returncode or not found:
        raise RuntimeError(f"verilator --version printed {done.stdout.strip()!r}")
    return int(found.group(1)), int(found.group(2))


def build_verilator(folder):
    """Compile the logic and the harness for cocotb on Verilator, from an empty folder."""
    version = verilator_version()
    if version < VERILATOR_OLDEST:
        raise RuntimeError(f"verilator {version[0]}.{version[1]:03d} is older than the "
                           f"{VERILATOR_OLDEST[0]}.{VERILATOR_OLDEST[1]:03d} that cocotb needs")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    libraries = subprocess.run(["cocotb-config", "--lib-dir"], capture_output=True, text=True, check=True).stdout.strip()
    share = subprocess.run(["cocotb-config", "--share"], capture_output=True, text=True, check=True).stdout.strip()

    # Only the harness's signals and the traced ones are public, because making every signal
    # public doubles the C++ to compile and slows the model.
    verilate = ["verilator", "--cc", "--exe", "--vpi", "--timing", "-Wno-lint", "-Wno-style",
                "--Mdir", str(folder), "--top-module", "harness", "--prefix", "Vtop", "-o", "harness",
                "--timescale", "1ps/1ps", "-LDFLAGS", f"-Wl,-rpath,{libraries} -L{libraries} -lcocotbvpi_verilator",
                str(ACCESS), str(Path(share) / "lib" / "verilator" / "verilator.cpp"), *map(str, SOURCES), str(HARNESS)]
    compile_model = ["make", "-j", "1", "-C", str(folder), "-f", "Vtop.mk"]
    log = folder / "build.log"
    with open(log, "w") as handle:
        for command in (verilate, compile_model):
            print(f"# running {command[0]} in {folder}", flush=True)
            if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode:
                handle.flush()
                print(log.read_text()[-4000:], end="")
                raise RuntimeError(f"{command[0]} failed; see {log}")
    return folder


def run_cases(folder, names, simulator="verilator"):
    """Run the training cases; returns the recorded results, one per case that finished."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "cases.jsonl"
    record.unlink(missing_ok=True)
    if simulator == "verilator":
        from cocotb_tools.runner import get_runner

        build_dir = build_verilator(folder / "verilator")
        runner = get_runner("verilator")
    else:
        build_dir = folder
        runner = build(folder)

    # keep numpy's BLAS on one thread, because idle BLAS threads spin on other cores
    environment = {"HAGLANE_RECORD": str(record), "HAGLANE_CASES": ",".join(names), "OPENBLAS_NUM_THREADS": "1",
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    runner.test(hdl_toplevel="harness", hdl_toplevel_lang="verilog", test_module="tb.test_logic",
                build_dir=build_dir, test_dir=folder, extra_env=environment)
    if not record.exists():
        return []
    return [json.loads(line) for line in record.read_text().splitlines() if line.strip()]


def run_training(folder, setup):
    """One training on the pin model with the given setup; returns what the testbench recorded."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = dict(setup, output=str(folder / "training.json"))
    (folder / "setup.json").write_text(json.dumps(setup, indent=1))
    runner = build(folder)
    environment = {"HAGLANE_TRAINING": str(folder / "setup.json"),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    runner.test(hdl_toplevel="harness", test_module="tb.test_training", build_dir=folder, test_dir=folder,
                extra_env=environment)
    output = folder / "training.json"
    if not output.exists():
        raise RuntimeError(f"the training run in {folder} wrote no results")
    return json.loads(output.read_text())


def reset_test(folder):
    """Unknown output bits after reset, from the Icarus reset test."""
    done = subprocess.run(["bash", str(ROOT / "tb" / "reset" / "run.sh"), str(folder)], capture_output=True,
                          text=True, cwd=ROOT)
    print(done.stdout + done.stderr, end="")
    if done.returncode:
        raise RuntimeError(f"the Icarus tests of tb/reset failed with exit code {done.returncode}")
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "reset_unknown_outputs":
            return int(value)
    raise RuntimeError("the reset test printed no reset_unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description="haglane logic bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--cases", nargs="*", default=[], help="case names (default: every case)")
    parser.add_argument("--simulator", choices=SIMULATORS, default=SIMULATORS[0],
                        help="simulator of the training cases; the reset test always runs in Icarus")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    by_name = {case.name: case for case in cases.build(args.cases)}
    expected = list(by_name)
    print(f"# logic bench: {len(expected)} cases on {args.simulator} in {folder}", flush=True)

    start = time.process_time()
    unknown = reset_test(folder / "reset")
    found = run_cases(folder / "cases", args.cases, args.simulator)
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system

    # a case that never reported is a failure, and so is the bench
    finished = {entry["case"]: entry for entry in found}
    missing = [name for name in expected if name not in finished]
    failures = [name for name in expected if name in finished and finished[name]["failures"]]
    for name in expected:
        entry = finished.get(name)
        state = "did not finish" if entry is None else ("FAIL" if entry["failures"] else "pass")
        cycles = "" if entry is None else f", {entry['cycles']} TX cycles"
        print(f"# case {name}: {state}{cycles}")
        if entry is not None and entry.get("clock_vref_steps"):
            held, walk = cases.held_clock_vref(entry)
            error = lambda code: f"{cases.spine_error(by_name[name], code) * 1e12:+.2f} ps"
            print(f"#   clock_vref walked {' '.join(map(str, walk))}, held {held} in steps 3 to 5 "
                  f"({', '.join(error(code) for code in held)}), trained {entry['clock_vref']} "
                  f"({error(entry['clock_vref'])})")
        for message in (entry or {}).get("failures", []):
            print(f"#   {message}")
    print(f"failures = {len(failures) + len(missing)}")
    print(f"cases = {len(finished)}")
    print(f"reset_unknown_outputs = {unknown}")
    if finished:
        print(f"training_cycles_max = {max(entry['cycles'] for entry in finished.values())}")
    print(f"cpu_s = {cpu:.1f}")
    if missing:
        sys.exit(f"logic bench: {len(missing)} cases did not finish: {', '.join(missing)}")


if __name__ == "__main__":
    main()
