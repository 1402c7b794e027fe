"""Duty-cycle detector threshold over fixed mismatch seeds"""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haglane import blocks, offset, spice
from haglane.measure import read_wrdata
from haglane.stimulus import CLOCK_PERIOD

ROOT = spice.ROOT
CELLS = ["duty_detector", "clock_buffer", "divider2"]
SEEDS = offset.SEEDS
PARALLEL = int(os.environ.get("HAGLANE_OFFSET_JOBS", "2"))
DECK = "duty_detector_offset"
TAPS_DECK = "duty_detector_taps"

# A decided output is within a tenth of the supply of its rail.
DECIDED = 0.1


def duty_error(differential, vdd):
    """The spine duty-cycle error whose tap averages differ by this many volts.

    The in-phase tap's average is vdd times its high time over the period, and the complement's
    is vdd times its low time, so a high time longer by d moves their difference by 2 vdd d / T.
    """
    return differential * CLOCK_PERIOD / (2 * vdd)


def threshold(tap, output, vdd):
    """The tap difference at which a swept detector output crosses half the supply.

    tap is the in-phase tap's level, swept upwards with the complement at vdd less it. The output
    must start low, end high and cross half the supply exactly once.
    """
    tap = np.asarray(tap, dtype=float)
    output = np.asarray(output, dtype=float)
    if tap.size < 2 or tap.shape != output.shape:
        raise ValueError("the sweep holds no transfer curve")
    if not (np.all(np.isfinite(tap)) and np.all(np.isfinite(output))):
        raise ValueError("the sweep is not finite")
    if np.any(np.diff(tap) <= 0):
        raise ValueError("the tap level does not rise through the sweep")
    if output[0] > DECIDED * vdd or output[-1] < (1 - DECIDED) * vdd:
        raise ValueError(f"the output runs from {output[0]:.3f} V to {output[-1]:.3f} V, so it does not flip "
                         "from low to high inside the sweep")
    above = output > vdd / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise ValueError(f"the output crosses half the supply {changes.size} times, expected one")
    index = changes[0]
    share = (vdd / 2 - output[index]) / (output[index + 1] - output[index])
    level = tap[index] + share * (tap[index + 1] - tap[index])
    return 2 * level - vdd


def read_threshold(path, vdd):
    """The threshold, in volts of tap difference, from a sweep's wrdata file."""
    tap, columns = read_wrdata(path)
    if len(columns) != 1:
        raise ValueError(f"{path} holds {len(columns)} outputs, expected one")
    return threshold(tap, columns[0], vdd)


def high_time(time, volts, vdd, what):
    """High time of a clock over its last four whole periods.

    The first divider's input load changes with its state, so a tap's high time alternates from
    one period to the next. Each high time must repeat two periods later, and the four are averaged.
    """
    rising = blocks.crossings(time, volts, vdd / 2, rising=True)
    falling = blocks.crossings(time, volts, vdd / 2, rising=False)
    rising = rising[rising < (falling[-1] if falling.size else -np.inf)]
    if rising.size < 5:
        raise ValueError(f"{what} rises {rising.size} times before its last fall, five are needed")
    blocks.check_period(rising[-5:], what)
    highs = [falling[falling > edge][0] - edge for edge in rising[-4:]]
    for first, second in zip(highs[:2], highs[2:]):
        blocks.check_stable(first, second, f"{what} high time")
    return float(np.mean(highs))


def tap_error(time, rtap, rtapb, vdd):
    """The spine duty-cycle error at which the taps' averages balance, from taps run off an exact spine.

    Each tap buffer stretches its output's high time by its own fall delay less its rise delay.
    With e1 for the complement's buffer and e2 for the in-phase tap's, the taps differ in high time
    by 2 s - 2 e1 + e2 for a spine error s, so they balance at s = e1 - e2 / 2, which is half the
    complement's high time less the in-phase tap's when s is zero.
    """
    return 0.5 * (high_time(time, rtapb, vdd, "rtapb") - high_time(time, rtap, vdd, "rtap"))


def summary(errors, prefix=""):
    """Figures over the seeds from each seed's duty-cycle error in seconds."""
    seed, value = offset.worst(errors)
    values = np.array(list(errors.values()))
    return {f"{prefix}seeds": len(errors), f"{prefix}worst_seed": seed, f"{prefix}worst_ps": round(value * 1e12, 3),
            f"{prefix}mean_ps": round(float(values.mean()) * 1e12, 3),
            f"{prefix}sigma_ps": round(float(values.std(ddof=1)) * 1e12, 3)}


def seed_deck(header, netlist_text, seed, deck=DECK):
    """A deck of one seed, every instance with the offset bench's draws for that seed."""
    body = offset.deck_body(deck)
    return f"* {deck} seed {seed}\n{header}{netlist_text}{offset.with_mismatch(body, netlist_text, seed)}"


def run_seed(folder, header, netlist_text, seed, vdd):
    """One seed's threshold as a duty-cycle error in seconds."""
    where = Path(folder) / f"seed{seed:02d}"
    log = spice.run(seed_deck(header, netlist_text, seed), where, DECK)
    stated = spice.values(log, ["duty_detector.supply_volts"])["duty_detector.supply_volts"]
    if abs(stated - vdd) > 1e-6:
        raise ValueError(f"seed {seed} ran at {stated} V, not the corner's {vdd} V")
    return duty_error(read_threshold(where / "threshold.dat", vdd), vdd)


def run_taps(folder, header, netlist_text, seed, vdd):
    """One seed's tap error, the spine duty-cycle error at which its taps balance, in seconds."""
    where = Path(folder) / f"seed{seed:02d}"
    spice.run(seed_deck(header, netlist_text, seed, TAPS_DECK), where, TAPS_DECK)
    time, columns = read_wrdata(where / "taps.txt")
    if len(columns) != 2:
        raise ValueError(f"taps.txt of seed {seed} holds {len(columns)} vectors, expected 2")
    return tap_error(time, columns[0], columns[1], vdd)


def both(folder, header, netlist_text, seed, vdd):
    return run_seed(folder, header, netlist_text, seed, vdd), run_taps(folder, header, netlist_text, seed, vdd)


def record(corner, figures, cpu, lines):
    """Write the seeds' figures to runs/blocks in the form of the block records."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    sources = [f"benches/{DECK}.sp", f"benches/{TAPS_DECK}.sp", "haglane/duty_detector.py",
               *[f"circuits/{cell}.sp" for cell in CELLS]]
    clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *sources], cwd=ROOT).returncode == 0
    text = [f"# generated by python3 -m haglane.duty_detector --corner {corner} --record",
            f"# command: python3 -m haglane.duty_detector --corner {corner} --dir RUN_FOLDER --record",
            f"# circuits: {commit.strip()} {'as committed' if clean else 'with uncommitted changes'} (cells {' '.join(CELLS)})",
            f"# cpu_seconds: {cpu:.1f}", "# result: completed"]
    text += [f"# {line}" for line in lines]
    text += [f"duty_detector.{name} = {value}" for name, value in figures.items()]
    path = ROOT / "runs" / "blocks" / f"duty_detector_seeds_{corner}.txt"
    path.write_text("\n".join(text) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description="duty_detector threshold over fixed mismatch seeds at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS), help="seeds to run, all 32 by default")
    parser.add_argument("--record", action="store_true", help="write runs/blocks/duty_detector_seeds_CORNER.txt")
    args = parser.parse_args()
    blocks.require_corner(args.corner)
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header(args.corner)
    netlist_text = spice.cells_text(CELLS)
    vdd = float(spice.setting(args.corner)["vdd"])
    sigma = offset.stated_sigma(offset.deck_body(DECK))
    if offset.stated_sigma(offset.deck_body(TAPS_DECK)) != sigma:
        sys.exit("the duty_detector decks state different mismatch sigmas")
    blocks.progress(f"duty_detector threshold at {args.corner}: {len(args.seeds)} seeds, {sigma * 1e3:g} mV "
                    f"threshold sigma on every device, {PARALLEL} seeds at a time")

    # run the seeds
    errors, taps, lines, failed = {}, {}, [], []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {seed: pool.submit(both, folder, header, netlist_text, seed, vdd) for seed in args.seeds}
        for seed, job in jobs.items():
            try:
                errors[seed], taps[seed] = job.result()
            except (ValueError, spice.SimulationError) as error:
                failed.append(seed)
                line = f"seed {seed}: failed: {error}"
            else:
                line = f"seed {seed}: threshold {errors[seed] * 1e12:+.3f} ps, taps {taps[seed] * 1e12:+.3f} ps"
            blocks.progress(line)
            lines.append(line)
    if failed:
        sys.exit(f"duty_detector: no threshold for seed {', '.join(map(str, failed))}")

    figures = {**summary(errors), **summary(taps, "taps_")}
    for name, value in figures.items():
        print(f"duty_detector.{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    if args.record:
        blocks.progress(f"recorded in {record(args.corner, figures, cpu, lines).relative_to(ROOT)}")


if __name__ == "__main__":
    main()
