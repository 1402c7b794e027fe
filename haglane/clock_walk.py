"""Clock walk bench"""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from haglane import blocks, deskew, offset, spice, stimulus
from haglane.stimulus import CLOCK_PERIOD

CELLS = ["pad", "termination", "bias", "vref_dac", "clock_receiver", "clock_buffer", "deskew_line", "divider2",
         "sampler", "dlatch"]
CODES = 64
RESET_CODE = blocks.CLOCK_VREF_CODE
SEEDS = offset.SEEDS
PARALLEL = int(os.environ.get("HAGLANE_WALK_JOBS", "2"))

# The receiver's front end carries the offset bench's draws under the offset bench's instance
# names. The spine, the line and the loads are drawn without mismatch.
DRAWN = ("Xpad", "Xterm", "Xbias", "Xcvref", "Xreceiver")

# pad clock, held low while the dividers reset
CLOCK_START = 100e-12
RESET_END = 60e-12

# duty decks
DUTY_PERIODS = 5

# walk timing
# A code is held for one period, as long as the line takes to pass an edge at its upper codes,
# so every edge meets at most about two codes on its way.
WARM = 4 * CLOCK_PERIOD
HOLD = CLOCK_PERIOD
LAST_HOLD = 6 * CLOCK_PERIOD
FIRST_READ = WARM + CLOCK_PERIOD / 2

# A gap of more than LOST_GAP periods between like edges is a lost period, and a divider
# output that changes within SHORT_GAP periods of its last change has an extra count.
LOST_GAP = 1.5
SHORT_GAP = 0.5

# The training walks clock_vref by one code at a time, for at most this many codes. The duty
# detector's own error is taken at 1 ps, over the worst of its 32 mismatch seeds (0.82 ps at
# ss), and in the direction of the first reading, because that carries the walk furthest.
CENTRING_STEPS = 24
DETECTOR_ERROR = 1.0e-12

# A code moves the spine's duty-cycle error by about this much. It only guides where the stop of
# the duty walk is looked for first.
CODE_GUESS = 3e-12

# The walk counts periods, so it takes a 2.5 ps cap on the time step. Against 1.25 ps at ss, the
# worst samples' narrowest pulse moved by 0.07 ps and their lost periods from 393 to 391, at half
# the CPU time.
WALK_STEP = 2.5e-12


# sources

def walk_plan():
    """Step times of codes 1 to 63 and the stop time."""
    steps = CLOCK_START + WARM + HOLD * np.arange(CODES - 1)
    return steps, steps[-1] + LAST_HOLD


def walk_sources(bench, clock_vref):
    steps, stop = walk_plan()
    holds = [{"code": 0, "step": 0.0, "late": 0.0, "order": None}]
    holds += [{"code": code, "step": moment, "late": moment, "order": None}
              for code, moment in zip(range(1, CODES), steps)]
    vdd = bench.vdd
    text = blocks.clock_load(Path(bench.netlist).read_text())
    text += offset.pad_clock(bench, CLOCK_START) + stimulus.codes("cv", clock_vref, 6, vdd)
    text += f"Vrst rst_rx_src 0 PWL(0 {vdd} 20p {vdd} {RESET_END * 1e12:g}p 0)\nRrst rst_rx_src rst_rx {stimulus.SOURCE_OHMS}\n"
    text += deskew.control_sources(holds, vdd)
    text += f".ic v(xreceiver.level_c)={vdd}\n"
    text += "".join(f".ic v({node})={vdd} v({node}b)=0\n" for node in ("qe", "qo"))
    return text + f".tran 0.5p {np.ceil(stop * 1e12):.0f}p 0 {WALK_STEP * 1e12:g}p\n"


def duty_sources(bench, clock_vref):
    stop = CLOCK_START + DUTY_PERIODS * CLOCK_PERIOD
    text = offset.pad_clock(bench, CLOCK_START) + stimulus.codes("cv", clock_vref, 6, bench.vdd)
    text += f".ic v(xreceiver.level_c)={bench.vdd}\n"
    return text + f".tran 0.5p {np.ceil(stop * 1e12):.0f}p 0 {blocks.MAX_STEP * 1e12:g}p\n"


# measurements

def lost_periods(edges, start, stop, period=CLOCK_PERIOD):
    """Periods without an edge between start and stop, and edges closer than SHORT_GAP periods.

    edges holds the times of one kind of edge, which must come once a period. The span from
    start to the first edge and from the last edge to stop counts as a gap too.
    """
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise ValueError("an edge time is not finite")
    inside = edges[(edges >= start) & (edges <= stop)]
    bounds = np.concatenate([[start], inside, [stop]])
    gaps = np.diff(bounds) / period
    lost = [(bounds[index], int(round(gap)) - 1) for index, gap in enumerate(gaps) if gap > LOST_GAP]
    extra = int(np.count_nonzero(np.diff(inside) / period < SHORT_GAP))
    return lost, extra


def high_phases(time, volts, vdd, start):
    """Widths of the whole high phases that begin after start."""
    rises = blocks.crossings(time, volts, vdd / 2, True)
    falls = blocks.crossings(time, volts, vdd / 2, False)
    rises = rises[rises > start]
    return np.array([falls[falls > edge][0] - edge for edge in rises if np.any(falls > edge)])


def code_at(moment, steps):
    """Code applied to the line at a moment of the walk."""
    return int(np.searchsorted(steps, moment, side="right"))


def entry_code(moment, steps, delay):
    """Code in effect when an edge that leaves the line at moment entered it, from the planned delay."""
    code = code_at(moment, steps)
    for _ in range(3):
        code = code_at(moment - delay(code), steps)
    return code


def judge_walk(time, waves, vdd, process, wire_scale):
    """Lost periods, extra divider counts, the first code that lost a period and the narrowest clock pulse."""
    steps, stop = walk_plan()
    start = CLOCK_START + FIRST_READ
    _, _, delay = deskew.estimate(process, wire_scale)
    figures = {"dce_ps": 1e12 * offset.duty_cycle_error(time, waves["spine"], vdd)}
    lost_codes, lost_total, extra_total = [], 0, 0
    for name in ("clk", "clkb"):
        edges = blocks.crossings(time, waves[name], vdd / 2, True)
        lost, extra = lost_periods(edges, start + delay(0), stop)
        lost_total += sum(count for _, count in lost)
        extra_total += extra
        lost_codes += [entry_code(moment + CLOCK_PERIOD, steps, delay) for moment, _ in lost]
    for name in ("div_even", "div_odd"):
        edges = np.sort(np.concatenate([blocks.crossings(time, waves[name], vdd / 2, rising)
                                        for rising in (True, False)]))
        lost, extra = lost_periods(edges, start + delay(0), stop)
        lost_total += sum(count for _, count in lost)
        extra_total += extra
        lost_codes += [entry_code(moment + CLOCK_PERIOD, steps, delay) for moment, _ in lost]
    widths = np.concatenate([high_phases(time, waves[name], vdd, start) for name in ("clk", "clkb")])
    figures["lost_periods"] = lost_total
    figures["extra_counts"] = extra_total
    figures["first_lost_code"] = min(lost_codes) if lost_codes else -1
    figures["narrowest_pulse_ps"] = 1e12 * float(widths.min()) if widths.size else 0.0
    return figures


def worst_seeds(errors):
    """The seeds with the most negative and the most positive duty-cycle error, in that order."""
    if not errors:
        raise ValueError("no seed has a duty-cycle error")
    ordered = sorted(errors.items(), key=lambda item: (item[1], item[0]))
    return [ordered[0][0], ordered[-1][0]]


def centred_code(error_at, start=RESET_CODE, steps=CENTRING_STEPS, detector_error=0.0):
    """The clock_vref code at which training's duty walk stops, and the errors read to find it.

    The walk reads the sign of the spine's duty-cycle error plus the detector's error, steps one
    code up while the high phase reads longer and down while it reads shorter, and stops at the
    first code whose reading differs from the first one, at a rail or after steps codes. The
    detector's error takes the sign of the first error. The error falls as the code rises, so
    the stop is the code whose reading differs while the one before it does not, and only
    those two are read once a guess from CODE_GUESS has put the search near them.
    """
    first = error_at(start)
    read = {start: first}
    bias = detector_error if first > 0 else -detector_error
    up = first + bias > 0
    step = 1 if up else -1
    last = int(np.clip(start + step * steps, 0, CODES - 1))
    if last == start:
        return start, read

    def differs(code):
        if code not in read:
            read[code] = error_at(code)
        return (read[code] + bias > 0) != up

    # guess, then move until the stop is bracketed
    reach = max(1, int(np.ceil(abs(first + bias) / CODE_GUESS)))
    code = start + step * min(reach, abs(last - start))
    while True:
        if differs(code):
            before = code - step
            if before == start or not differs(before):
                return code, read
            code = before
        elif code == last:
            return code, read
        else:
            code += step


# runs

def run_duty(bench, seed, clock_vref, body, netlist_text):
    name = f"duty{seed}_{clock_vref}"
    (bench.folder / f"{name}.stimulus.spice").write_text(duty_sources(bench, clock_vref))
    text = body.replace(".include stimulus.spice", f".include {name}.stimulus.spice")
    text = text.replace("wrdata duty.txt", f"wrdata {name}.txt")
    spice.run(f"* clock walk duty, seed {seed}, clock_vref {clock_vref}\n.include {bench.header}\n"
              f".include {bench.netlist}\n{offset.with_mismatch(text, netlist_text, seed, only=DRAWN)}", bench.folder, name)
    time, waves = bench.wave(f"{name}.txt", 2)
    return offset.duty_cycle_error(time, waves[0], bench.vdd)


def run_walk(bench, seed, clock_vref, netlist_text):
    name = f"walk{seed}"
    body = offset.deck_body("clock_walk").replace("wrdata walk.txt", f"wrdata {name}.txt")
    (bench.folder / f"{name}.stimulus.spice").write_text(walk_sources(bench, clock_vref))
    body = body.replace(".include stimulus.spice", f".include {name}.stimulus.spice")
    spice.run(f"* clock walk, seed {seed}, clock_vref {clock_vref}\n.include {bench.header}\n"
              f".include {bench.netlist}\n{offset.with_mismatch(body, netlist_text, seed, only=DRAWN)}", bench.folder, name)
    time, columns = bench.wave(f"{name}.txt", 5)
    if time[-1] < walk_plan()[1] - 1e-12:
        raise ValueError(f"{name}.txt ends at {time[-1]:g} s, before the planned stop")
    return time, dict(zip(("spine", "clk", "clkb", "div_even", "div_odd"), columns))


def seed_error(corner, folder, header, netlist, seed):
    """Spine duty-cycle error of one seed at the reset code; runs in a worker process."""
    bench = blocks.Bench(corner, Path(folder) / f"seed{seed:02d}", header, netlist)
    text = Path(netlist).read_text()
    return seed, run_duty(bench, seed, RESET_CODE, offset.deck_body("clock_walk_duty"), text)


def seed_centre(corner, folder, header, netlist, seed):
    """Where the duty walk stops for one seed, and the errors it read; runs in a worker process."""
    bench = blocks.Bench(corner, Path(folder) / f"seed{seed:02d}", header, netlist)
    text = Path(netlist).read_text()
    body = offset.deck_body("clock_walk_duty")
    code, read = centred_code(lambda value: run_duty(bench, seed, value, body, text), detector_error=DETECTOR_ERROR)
    return seed, code, read


def seed_walk(corner, folder, header, netlist, seed, code, read):
    """Walk figures of one seed at a clock_vref code; runs in a worker process."""
    bench = blocks.Bench(corner, Path(folder) / f"seed{seed:02d}", header, netlist)
    process = spice.corners().get(corner, {}).get("process", os.environ.get("SIGNOFF_PROCESS", corner))
    time, waves = run_walk(bench, seed, code, Path(netlist).read_text())
    figures = judge_walk(time, waves, bench.vdd, process, bench.wire_scale)
    return {"seed": seed, "clock_vref": code, "read": read, **figures}


# the bench

def walk_line(figures):
    codes = sorted(figures["read"], key=lambda code: abs(code - RESET_CODE))
    read = " ".join(f"{code}:{figures['read'][code] * 1e12:+.2f}" for code in codes if len(codes) > 1)
    text = (f"seed {figures['seed']}: clock_vref {figures['clock_vref']}, spine duty-cycle error "
            f"{figures['dce_ps']:+.2f} ps, {figures['lost_periods']} lost periods, {figures['extra_counts']} extra "
            f"counts, first lost at code {figures['first_lost_code']}, narrowest pulse {figures['narrowest_pulse_ps']:.1f} ps")
    return text + (f"; duty walk {read} ps" if read else "")


def measure(args, bench):
    """Duty-cycle errors of every seed at the reset code and where the duty walk stops, then the walks of the two worst."""
    header, netlist = str(bench.header), str(bench.netlist)
    seeds = args.seeds or SEEDS
    common = lambda items: zip(*[(bench.corner, bench.folder, header, netlist, *item) for item in items])
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:

        # The walk is judged at the code training holds, so the worst seeds are those it leaves worst.
        if args.centring:
            held = {seed: (code, read) for seed, code, read in pool.map(seed_centre, *common([(seed,) for seed in seeds]))}
            errors = {seed: read[RESET_CODE] for seed, (_, read) in held.items()}
        else:
            errors = dict(pool.map(seed_error, *common([(seed,) for seed in seeds])))
            held = {seed: (RESET_CODE, {RESET_CODE: errors[seed]}) for seed in seeds}
        for seed, (code, read) in held.items():
            blocks.progress(f"seed {seed}: spine duty-cycle error {errors[seed] * 1e12:+.2f} ps at clock_vref "
                            f"{RESET_CODE}, held at {code} with {read[code] * 1e12:+.2f} ps")
        left = {seed: read[code] for seed, (code, read) in held.items()}
        walked = list(seeds) if args.walk_all else worst_seeds(left)
        results = list(pool.map(seed_walk, *common([(seed, *held[seed]) for seed in walked])))
    for figures in results:
        blocks.progress(walk_line(figures))
    return errors, held, results


def main():
    parser = argparse.ArgumentParser(description="haglane clock walk bench at one corner")
    parser.add_argument("--seeds", type=int, nargs="*", help="seeds to rank, all of the offset bench's by default")
    parser.add_argument("--jobs", type=int, default=PARALLEL)
    parser.add_argument("--centring", choices=("reset", "detector"), default="detector",
                        help="clock_vref during the sweeps: the reset code, or where the duty walk stops")
    parser.add_argument("--walk-all", action="store_true", help="walk every seed, not only the two worst")
    args, bench = blocks.command_bench(parser, CELLS)
    args.centring = args.centring == "detector"
    try:
        errors, held, results = measure(args, bench)
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"clock walk bench at {args.corner} failed: {error}")

    for seed, error in errors.items():
        print(f"seed{seed}_spine_dce_ps = {error * 1e12:.3f}")
    if args.centring:
        for seed, (code, read) in held.items():
            print(f"seed{seed}_centred_code = {code}")
            print(f"seed{seed}_centred_dce_ps = {read[code] * 1e12:.3f}")
        residuals = [read[code] for code, read in held.values()]
        print(f"centred_dce_min_ps = {min(residuals) * 1e12:.3f}")
        print(f"centred_dce_max_ps = {max(residuals) * 1e12:.3f}")
    print(f"seeds = {len(errors)}")
    print(f"spine_dce_min_ps = {min(errors.values()) * 1e12:.3f}")
    print(f"spine_dce_max_ps = {max(errors.values()) * 1e12:.3f}")
    for figures in results:
        seed = figures["seed"]
        print(f"seed{seed}_clock_vref = {figures['clock_vref']}")
        print(f"seed{seed}_held_dce_ps = {figures['dce_ps']:.3f}")
        print(f"seed{seed}_lost_periods = {figures['lost_periods']}")
        print(f"seed{seed}_first_lost_code = {figures['first_lost_code']}")
    print(f"walks = {len(results)}")
    print(f"lost_periods = {sum(item['lost_periods'] + item['extra_counts'] for item in results)}")
    print(f"narrowest_pulse_ps = {min(item['narrowest_pulse_ps'] for item in results):.2f}")
    blocks.print_cpu()


if __name__ == "__main__":
    main()
