"""OpenROAD flow of the training logic"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CORES = 2

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A report that is missing, incomplete or unreadable."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def only(pattern, text, what):
    """The one match of a pattern in a report; none or several fail."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines found, expected one")
    return found[0]


def parse_timing(text, corner):
    """Worst setup and hold slack in ps of one corner's timing report, with its checks."""
    named = only(r"^haglane corner (\S+)\s*$", text, "corner line")
    if named != corner:
        raise ReportError(f"report of corner {named}, expected {corner}")
    only(r"^(haglane end)\s*$", text, "end line")

    # every loaded net carries routed parasitics
    missing = only(r"^haglane loaded drivers without parasitics (\d+)\s*$", text, "drivers without parasitics")
    partial = only(r"^Found (\d+) partially unannotated drivers\.\s*$", text, "partly annotated drivers")
    if int(missing) or int(partial):
        raise ReportError(f"{corner}: {missing} loaded drivers without parasitics, {partial} with some missing")

    # worst slacks, checked against the worst paths
    slacks = {}
    for side, check in (("max", "setup"), ("min", "hold")):
        value = only(rf"^worst slack {side} ({NUMBER}|\S+)\s*$", text, f"worst slack {side}")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise ReportError(f"{corner}: worst slack {side} reads {value}") from None
        if abs(slacks[check]) == float("inf") or slacks[check] != slacks[check]:
            raise ReportError(f"{corner}: worst slack {side} is {value}, so no path is timed")
    # OpenSTA reports the worst path of each path group, so the least slack of each type must match
    paths = {"max": [], "min": []}
    for block in re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]:
        side = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if not side or not slack:
            raise ReportError(f"{corner}: a reported path without its type or slack")
        value = float(slack.group(1))
        if (slack.group(2) == "MET") != (value >= 0):
            raise ReportError(f"{corner}: path slack {value} reads {slack.group(2)}")
        paths[side.group(1)].append(value)
    for side, check in (("max", "setup"), ("min", "hold")):
        if not paths[side]:
            raise ReportError(f"{corner}: no {check} path reported")
        if abs(min(paths[side]) - slacks[check]) > 0.01:
            raise ReportError(f"{corner}: worst {check} path slack {min(paths[side])} "
                              f"disagrees with the worst slack {slacks[check]}")

    unconstrained = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", text, re.MULTILINE)
    return {"setup": slacks["setup"], "hold": slacks["hold"],
            "unconstrained": int(unconstrained.group(1)) if unconstrained else 0}


def worst(corners):
    """Worst setup and hold slack over the slow and fast corners, each of which must be there."""
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise ReportError(f"no timing for the {', '.join(missing)} corner")
    return {check: min(corners[name][check] for name in CORNERS) for check in ("setup", "hold")}


def parse_violations(text):
    """Violations left by the detailed router, from its log of a finished run."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.MULTILINE):
        raise ReportError("the detailed router did not finish")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed router reported no violation count")
    return int(counts[-1])


def parse_cells(text):
    """Cell count and area of the synthesised netlist from Yosys's statistics."""
    found = re.findall(rf"^\s*(\d+)\s+({NUMBER})\s+cells\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"synthesis statistics: {len(found)} cell totals, expected one")
    return int(found[0][0]), float(found[0][1])


def parse_area(text):
    """Placed instance area in um2 and utilisation in percent."""
    area, percent = only(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, "design area")
    return float(area), float(percent)


def parse_instances(text):
    """Instances of the routed layout, fill and taps included."""
    return int(only(r"^\s*Total\s+(\d+)\s+" + NUMBER + r"\s*$", text, "cell usage total"))


def run(work, cores=CORES):
    """Run the flow from a clean work folder; a failed step stops it."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"running {SCRIPT.relative_to(ROOT)} in {work}")
    subprocess.run(["bash", str(SCRIPT), str(work), str(cores)], check=True)


def figures(work):
    """Every figure of a finished flow, read from its reports and logs."""
    base = Path(work) / "{}" / "asap7" / "haglane" / "base"
    logs, reports = str(base).format("logs"), str(base).format("reports")

    cells, cell_area = parse_cells(read(Path(reports) / "synth_stat.txt"))
    timing = {corner: parse_timing(read(Path(logs) / f"haglane_timing_{corner}.log"), corner)
              for corner in CORNERS}
    worst_slack = worst(timing)
    extract = read(Path(logs) / "haglane_extract.log")
    area, utilisation = parse_area(extract)

    values = {
        "setup_slack_ps": worst_slack["setup"],
        "hold_slack_ps": worst_slack["hold"],
        "route_violations": parse_violations(read(Path(logs) / "5_2_route.log")),
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ps"] = timing[corner]["setup"]
        values[f"hold_slack_{corner}_ps"] = timing[corner]["hold"]
        values[f"unconstrained_endpoints_{corner}"] = timing[corner]["unconstrained"]
    values.update({
        "synth_cells": cells,
        "synth_area_um2": cell_area,
        "cells": parse_instances(extract),
        "area_um2": area,
        "utilisation_pct": utilisation,
    })
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=CORES)
    args = parser.parse_args()
    if not args.dir:
        sys.exit("give --dir, or run under the sign-off")
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set, so the flow can't be found")
    sys.stdout.reconfigure(line_buffering=True)

    work = Path(args.dir) / "flow"
    try:
        run(work, args.cores)
        values = figures(work)
    except (subprocess.CalledProcessError, ReportError) as error:
        sys.exit(f"flow failed: {error}")

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
