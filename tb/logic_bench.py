"""Logic bench: training cases on the pin model and the reset test, in Icarus"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import cases  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "tb" / "harness.sv"


def build(folder):
    """Compile the logic and the harness for cocotb on Icarus."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, HARNESS], hdl_toplevel="harness", build_dir=folder,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    return runner


def run_cases(folder, names):
    """Run the training cases; returns the recorded results, one per case that finished."""
    folder = Path(folder)
    record = folder / "cases.jsonl"
    record.unlink(missing_ok=True)
    runner = build(folder)
    environment = {"HAGLANE_RECORD": str(record), "HAGLANE_CASES": ",".join(names),
                   "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    runner.test(hdl_toplevel="harness", test_module="tb.test_logic", build_dir=folder, test_dir=folder,
                extra_env=environment)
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
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "reset_unknown_outputs":
            return int(value)
    raise RuntimeError("the reset test printed no reset_unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description="haglane logic bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--cases", nargs="*", default=[], help="case names (default: every case)")
    args = parser.parse_args()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    expected = [case.name for case in cases.build(args.cases)]
    print(f"# logic bench: {len(expected)} cases in {folder}", flush=True)

    start = time.process_time()
    unknown = reset_test(folder / "reset")
    found = run_cases(folder / "cases", args.cases)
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
