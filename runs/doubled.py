"""Transistor benches with doubled wire loads"""

import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/haglane.toml"
LIMITS = "signoff/haglane.limits.toml"
CORNERS = ["tt", "ss", "ff"]
WIRE_SCALE = 2

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SPEC_LINE = re.compile(r"^spec\.(\w+) = (\S+)$")
META = re.compile(r"^# ([\w ]+): (.*)$")
ROW_LINE = re.compile(r"^row (\S+), (not measured|missed|met|measured)\b")
COPY_SKIPPED = {"build", ".git", ".pytest_cache", "__pycache__"}


class RecordError(ValueError):
    pass


def number(text):
    """A printed value as a float; nan and inf are kept, anything else raises."""
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"not a number: {text!r}") from None


def log_figures(text):
    """Every 'name = number' line of a bench log, by name in the order printed. Other lines are log chatter."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            found.setdefault(match[1].lower(), []).append(value)
    return found


def read_record(text, source="record"):
    """The '# key: value' lines and the figures of a run record. A line of any other form raises."""
    meta, figures = {}, {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            match = META.match(line)
            if match and match[1] not in meta:
                meta[match[1]] = match[2]
            continue
        match = FIGURE.match(line)
        if not match:
            raise RecordError(f"{source}, line {count}: not a figure line: {line!r}")
        figures.setdefault(match[1].lower(), []).append(number(match[2]))
    return meta, figures


def read_summary(text, source="summary"):
    """The '# key: value' lines and the spec.ROW worst values of a whole sign-off's record."""
    meta, worst_values = {}, {}
    for line in text.splitlines():
        match = META.match(line)
        if match:
            meta.setdefault(match[1], match[2])
        elif match := SPEC_LINE.match(line):
            worst_values[match[1]] = [number(match[2])]
    if "verdict" not in text or not worst_values:
        raise RecordError(f"{source} holds no verdict or no spec.ROW figure")
    return meta, worst_values


def transistor_benches(config):
    """The [[bench]] names that run at corners, and the others with their reasons."""
    benches = tomllib.loads(config)["bench"]
    kept = [bench["name"] for bench in benches if "no_corners" not in bench]
    skipped = {bench["name"]: bench["no_corners"] for bench in benches if "no_corners" in bench}
    return kept, skipped


def limit_rows(text):
    """The limits file's rows with their bench, figure and judged corners."""
    limits = tomllib.loads(text)
    corners = [corner["name"] for corner in limits["corner"]]
    rows = []
    for row in limits["spec"]:
        if "figure" not in row or "." not in row["figure"]:
            continue
        bench, figure = row["figure"].split(".", 1)
        rows.append({"name": row["name"], "bench": bench, "figure": figure.lower(), "min": row.get("min"),
                     "max": row.get("max"), "corners": row.get("corners", list(corners)),
                     "stretch": row.get("stretch", False), "at": row.get("at", {})})
    return rows


def worst(values, rows):
    """The value that the rows would judge: lowest for a min, highest for a max, else the last printed.
    A nan among them is the worst, because the sign-off fails a figure that is not finite."""
    if any(math.isnan(value) for value in values):
        return math.nan
    if any(row["max"] is not None for row in rows) and all(row["min"] is None for row in rows):
        return max(values)
    if any(row["min"] is not None for row in rows) and all(row["max"] is None for row in rows):
        return min(values)
    return values[-1]


def meets(row, value):
    if math.isnan(value):
        return False
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def verdict(row, value):
    if row["min"] is None and row["max"] is None:
        return "reported"
    return ("met" if meets(row, value) else "missed") + " (stretch)" * row["stretch"]


def limit_text(row):
    parts = [f"{sign} {row[key]:g}" for sign, key in ((">=", "min"), ("<=", "max")) if row[key] is not None]
    text = " and ".join(parts) or "reported"
    return text + " (stretch)" * row["stretch"]


def judge(returncode, stdout, figures):
    """(completed, error) of one signoff sim run from its exit code, its printed lines and the bench's figures.

    signoff sim exits 1 for a missed row as well as for a run that failed, so a 1 counts as completed
    only where every row printed was measured and one at least was missed.
    """
    lines = stdout.splitlines()
    rows = [(match[1], match[2], line) for line in lines if (match := ROW_LINE.match(line))]
    unmeasured = [line for _, status, line in rows if status == "not measured"]
    if unmeasured:
        return False, unmeasured[0]
    if returncode not in (0, 1):
        tail = [line for line in lines if line.strip()][-1:] or ["no output"]
        return False, f"exit {returncode}: {tail[0]}"
    if returncode == 1 and not any(status == "missed" for _, status, _ in rows):
        runs = [line for line in lines if not line.startswith(("row ", "Not a sign-off"))]
        return False, f"exit 1: {(runs or ['no output'])[-1]}"
    if not figures:
        return False, "the bench printed no figure"
    return True, ""


def move_table(rows, benches, corners, nominal, doubled, sources):
    """The moves file: every figure of a row of these benches at every corner run, wire_scale 1 against 2.

    nominal and doubled map (bench, corner) to {figure: [values]}; doubled holds None for a failed run.
    """
    lines = ["# generated by runs/doubled.py", f"# wire_scale 1: {sources['nominal']}",
             f"# wire_scale {WIRE_SCALE}: {sources['doubled']}",
             "# move is wire_scale 2 less wire_scale 1",
             "# status judges the wire_scale 2 value against the rows of that corner",
             ""]
    table = [("figure", "corner", "rows", "limit", "wire 1", f"wire {WIRE_SCALE}", "move", "move %", "status")]
    figures = {}
    for row in rows:
        if row["bench"] in benches:
            figures.setdefault((row["bench"], row["figure"]), []).append(row)
    for (bench, figure), owners in figures.items():
        for corner in corners:
            judged = [row for row in owners if corner in row["corners"]]
            chosen = judged or owners
            before = nominal.get((bench, corner), {}).get(figure)
            run = doubled.get((bench, corner), "not run")
            before_value = worst(before, chosen) if before else None
            if run is None:
                after_text, move, percent, status = "failed", "", "", "failed"
            elif run == "not run":
                after_text, move, percent, status = "not run", "", "", "not run"
            elif figure not in run:
                after_text, move, percent, status = "not printed", "", "", "failed"
            else:
                after = worst(run[figure], chosen)
                after_text = f"{after:.5g}"
                move = f"{after - before_value:+.4g}" if before_value is not None else ""
                percent = f"{100 * (after - before_value) / abs(before_value):+.1f}" if before_value else ""
                if not judged:
                    status = "not judged here"
                else:
                    status = ", ".join(f"{row['name']} {verdict(row, after)}" for row in judged)
            table.append((f"{bench}.{figure}", corner, " ".join(row["name"] for row in judged) or "-",
                          "; ".join(dict.fromkeys(limit_text(row) for row in chosen)),
                          "none" if before_value is None else f"{before_value:.5g}", after_text, move, percent, status))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
    return "\n".join(lines) + "\n"


def nominal_from_records(runs, rows):
    """Figures at wire_scale 1 from the bench records of the last whole sign-off, with the signoff record's
    worst value standing in where a row is judged at one corner only and its bench left no record."""
    runs, found, commits = Path(runs), {}, set()
    for path in sorted(Path(runs, "benches").glob("*_*.txt")):
        bench, corner = path.stem.rsplit("_", 1)
        meta, figures = read_record(path.read_text(), str(path))
        found[(bench, corner)] = figures
        commits.add(meta.get("tree", "unknown tree").replace("commit ", ""))
    summary = Path(runs, "signoff.txt")
    if summary.exists():
        meta, figures = read_summary(summary.read_text(), str(summary))
        commits.add(meta.get("commit", "unknown commit"))
        for row in rows:
            value = figures.get(row["name"])
            if value and len(row["corners"]) == 1 and not row["at"]:
                found.setdefault((row["bench"], row["corners"][0]), {}).setdefault(row["figure"], value)
    if not found:
        raise RecordError(f"no bench record in {runs}/benches and no {summary}")
    return found, f"{runs.name}/benches/*.txt and {runs.name}/{summary.name} (commit {', '.join(sorted(commits))})"


def nominal_from_report(path):
    """Figures at wire_scale 1 from the run folders beside a whole sign-off's report.json."""
    path = Path(path)
    report = json.loads(path.read_text())
    if "verdict" not in report or "figures" not in report:
        raise RecordError(f"{path} has no verdict or figures")
    if report["verdict"] == "PARTIAL":
        raise RecordError(f"{path} is of a partial run")
    found = {}
    for log in sorted(path.parent.glob("spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        if corner in CORNERS:
            found[(bench, corner)] = log_figures(log.read_text(errors="replace"))
    if not found:
        raise RecordError(f"no plain-corner command.log under {path.parent}/spec")
    return found, f"{path} ({report['verdict']})"


def tree_state(root):
    """The commit and the tracked files that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode:
        return "no git commit"
    changed = subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=root, capture_output=True, text=True)
    files = changed.stdout.split()
    return commit.stdout.strip() + (f" with uncommitted changes in {' '.join(files)}" if files else " as committed")


def copy_tree(root, destination, working):
    """The committed tree, or with working the files as they stand without build/, so root's build/ is left alone."""
    if destination.exists():
        shutil.rmtree(destination)
    if not working:
        destination.mkdir(parents=True)
        archive = subprocess.run(["git", "archive", "--format=tar", "HEAD"], cwd=root, capture_output=True, check=True)
        subprocess.run(["tar", "-x", "-C", str(destination)], input=archive.stdout, check=True)
        return

    def skipped(folder, names):
        return [name for name in names if name in COPY_SKIPPED and (Path(folder) == root or name == "__pycache__")]

    shutil.copytree(root, destination, ignore=skipped, symlinks=True)


def run_one(tree, bench, corner, lock):
    """One signoff sim of one bench at one corner with doubled wires; returns what its record needs."""
    out = f"build/doubled/{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"wire_scale={WIRE_SCALE}",
               "-j", "1", "--out", out]
    with lock:
        print(f"running {bench} at {corner} with wire_scale {WIRE_SCALE}", flush=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        process = subprocess.Popen(command, cwd=tree, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        stdout = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
    except OSError as error:
        stdout, returncode, cpu = str(error), 127, 0.0

    # read every figure from the bench's own log, since signoff prints only a summary
    logs = sorted(Path(tree, out, "spec", bench).glob("*/command.log"))
    figures = {}
    for log in logs:
        for name, values in log_figures(log.read_text(errors="replace")).items():
            figures.setdefault(name, []).extend(values)
    completed, error = judge(returncode, stdout, figures)

    # name the copy's files from its own root, so no record holds a path of this machine
    stdout = stdout.replace(f"{tree}/", "")
    error = error and error.replace(f"{tree}/", "")
    with lock:
        print(f"{bench} {corner}: {'completed' if completed else 'failed'}, {cpu:.1f} CPU s", flush=True)
    return {"bench": bench, "corner": corner, "command": " ".join(command), "date": started,
            "cpu": cpu, "completed": completed, "error": error, "stdout": stdout, "figures": figures,
            "folders": [str(log.parent.relative_to(tree)) for log in logs] or [out]}


def record_text(result, tree_note):
    lines = [f"# generated by runs/doubled.py {result['bench']} {result['corner']}",
             f"# command: {result['command']}", f"# date: {result['date']:%Y-%m-%d %H:%M} UTC",
             f"# tree: {tree_note}", f"# cpu_seconds: {result['cpu']:.1f}",
             f"# result: {'completed' if result['completed'] else 'failed: ' + result['error']}",
             f"# run folder: {' '.join(result['folders'])}"]
    lines += [f"# signoff: {line}" for line in result["stdout"].splitlines() if line.strip()]
    lines += [f"{name} = {value:.10g}" for name, values in result["figures"].items() for value in values]
    return "\n".join(lines) + "\n"


def doubled_from_records(folder):
    """{(bench, corner): figures, or None where the run failed} from the records of this runner."""
    found = {}
    for path in sorted(Path(folder).glob("*_*.txt")):
        if path.name == "moves.txt":
            continue
        bench, corner = path.stem.rsplit("_", 1)
        meta, figures = read_record(path.read_text(), str(path))
        if "result" not in meta:
            raise RecordError(f"{path} has no result line")
        found[(bench, corner)] = figures if meta["result"] == "completed" else None
    return found


def main():
    parser = argparse.ArgumentParser(description="Rerun every transistor bench with wire loads doubled")
    parser.add_argument("--benches", nargs="*", help="default: every [[bench]] that runs at corners")
    parser.add_argument("--corners", nargs="*", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--work", help="folder for the copy of the tree and its runs (default: a new temporary one)")
    parser.add_argument("--nominal",
                        help="report.json of the last whole sign-off (default: runs/signoff.txt and runs/benches)")
    parser.add_argument("--working", action="store_true", help="copy the working tree with its uncommitted changes")
    parser.add_argument("--table-only", action="store_true", help="rebuild moves.txt from the records, running nothing")
    args = parser.parse_args()

    records = ROOT / "runs" / "doubled"
    records.mkdir(parents=True, exist_ok=True)

    # copy the tree first, so the benches are those of the copy's configuration
    tree = ROOT
    if not args.table_only:
        work = Path(args.work).resolve() if args.work else Path(tempfile.mkdtemp(prefix="haglane-doubled-"))
        tree = work / "tree"
        state = tree_state(ROOT)
        tree_note = state if args.working else state.split()[0] + " as committed"
        print(f"copying the {'working' if args.working else 'committed'} tree to {tree}", flush=True)
        copy_tree(ROOT, tree, args.working)

    # choose the benches
    available, skipped = transistor_benches((tree / CONFIG).read_text())
    for name, reason in skipped.items():
        print(f"skipping {name}: no_corners, {reason}")
    benches = args.benches or available
    unknown = [name for name in benches if name not in available]
    if unknown:
        sys.exit(f"not a corner bench of {CONFIG}: {', '.join(unknown)}")
    rows = limit_rows((tree / LIMITS).read_text())

    # run every bench at every corner, the first corner of every bench before the next corner
    if not args.table_only:
        lock = threading.Lock()
        pairs = [(bench, corner) for corner in args.corners for bench in benches]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(run_one, tree, bench, corner, lock) for bench, corner in pairs]
            for future in futures:
                result = future.result()
                path = records / f"{result['bench']}_{result['corner']}.txt"
                path.write_text(record_text(result, f"{tree_note} (run on a copy of it)"))

    # compare with the last whole sign-off
    try:
        if args.nominal:
            nominal, nominal_source = nominal_from_report(args.nominal)
        else:
            nominal, nominal_source = nominal_from_records(ROOT / "runs", rows)
        doubled = doubled_from_records(records)
    except (OSError, RecordError, json.JSONDecodeError) as error:
        sys.exit(f"cannot build the moves: {error}")
    sources = {"nominal": nominal_source, "doubled": "runs/doubled/BENCH_CORNER.txt"}
    (records / "moves.txt").write_text(move_table(rows, benches, args.corners, nominal, doubled, sources))
    print(f"wrote {records / 'moves.txt'}")
    failed = [f"{bench} {corner}" for bench in benches for corner in args.corners
              if doubled.get((bench, corner), "not run") is None]
    if failed:
        sys.exit(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    main()
