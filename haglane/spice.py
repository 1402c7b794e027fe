"""ngspice runs for benches and design work"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "haglane.limits.toml"

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b(?!.*\b(bytes|MB)\b)", re.M)
_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|^\s*error: measure\s+(\S+)", re.M | re.I)


class SimulationError(RuntimeError):
    pass


# crossed corners inside the specification's ranges
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0,
                "params": {"vddq": 0.38, "rscale": 1.2, "cscale": 1.2, "wire_scale": 1}},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 105,
                   "params": {"vddq": 0.38, "rscale": 0.8, "cscale": 0.8, "wire_scale": 1}},
    "ss_passives": {"process": "ss", "vdd": 0.665, "temp": 105,
                    "params": {"vddq": 0.38, "rscale": 0.8, "cscale": 0.8, "wire_scale": 1}},
    "ff_passives": {"process": "ff", "vdd": 0.735, "temp": 0,
                    "params": {"vddq": 0.42, "rscale": 1.2, "cscale": 1.2, "wire_scale": 1}},
}


def corners():
    """The corners of the specification, by name."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def setting(name):
    """A locked corner or a crossing, by name. An unknown name raises."""
    known = corners()
    if name in known:
        return known[name]
    if name in CROSSINGS:
        return {"name": name, **CROSSINGS[name]}
    raise ValueError(f"no corner or crossing named {name!r}: known are {', '.join([*known, *CROSSINGS])}")


def header(corner_name):
    """A header like the sign-off's, for design runs outside it, at a corner or a crossing."""
    corner = setting(corner_name)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner_name}", f".include {models}", ".option seed=1", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write a start-up file that loads the FinFET model, unless the sign-off gave one."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"osdi {osdi}",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


def cells_text(names):
    """Leaf subcircuits from circuits/, for design runs outside the sign-off."""
    return "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in names)


def run(deck, folder, name, minutes=None):
    """Run a deck in a folder; return the log. Any error raises.

    Runs are bounded by the sign-off's own bench time-out, not here, unless minutes is given
    for design work.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=None if minutes is None else minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    found = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if found or done.returncode:
        raise SimulationError(f"{name}: {found[:3] or ['exit code %d' % done.returncode]}; see {folder / name}.out")
    return log


def values(log, expected=()):
    """The name = value lines of a log. A named value that failed or is missing raises."""
    found = {match[1]: float(match[2]) for match in _VALUE.finditer(log)}
    failed = {one or two for one, two in _FAILED.findall(log)}
    missing = [name for name in expected if name in failed or name not in found]
    if missing:
        raise SimulationError(f"measure failed or missing: {', '.join(missing)}")
    bad = [name for name in expected if found[name] != found[name] or abs(found[name]) == float("inf")]
    if bad:
        raise SimulationError(f"not finite: {', '.join(bad)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Run an ngspice deck at one corner for design work")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="a locked corner or a crossing: " + ", ".join(CROSSINGS))
    parser.add_argument("--cells", nargs="*", default=[], help="leaf blocks from circuits/")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--set", nargs="*", default=[], help="extra .param NAME=VALUE lines")
    args = parser.parse_args()

    try:
        top = header(args.corner)
    except ValueError as error:
        sys.exit(str(error))
    body = Path(args.deck).read_text().split("\n", 1)[1]
    params = "".join(f".param {item}\n" for item in args.set)
    deck = f"* {Path(args.deck).stem} at {args.corner}\n{top}{params}{cells_text(args.cells)}{body}"
    try:
        log = run(deck, args.dir, Path(args.deck).stem)
    except SimulationError as error:
        sys.exit(str(error))
    for name, value in values(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
