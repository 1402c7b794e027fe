"""The transistor lane: one victim pin with both neighbours and the forwarded clock"""

import contextlib
import threading
from pathlib import Path
from time import monotonic

import numpy as np

from haglane import measure, stimulus
from haglane.blocks import crossings, progress
from haglane.stimulus import CLOCK_PERIOD, UI, WORD_TIME

# lane run
SETTLE_WORDS = 5
COMPARED_WORDS = 16
LATENCY_WORDS = 0
# The run ends READ_MARGIN after the latest moment the last compared word can be read, half a
# retime cycle after the last of COMPARED_WORDS retime edges that follow the settling words.
# It first ran a word longer, which no figure used.
READ_MARGIN = 50e-12
# A 1.75 ps cap keeps the sampling clocks within 0.5 ps and the far pad within 1 mV of a 1 ps run at
# tt and ss. The deskew line's delay grows with the step, and at 2 ps every clock edge at tt is 0.6 ps late.
LANE_STEP = 1.75e-12
LANE_TRAN = ".tran 0.5p {stop:.0f}p 0 {step:g}p\n"
REST_OP = ".option klu\n.op\n"
PROGRESS_STEP = 0.5e-9
PROGRESS_POLL = 5
CLOCK_TOLERANCE = 1e-12
REFERENCE_VREF = 24
NEIGHBOUR_OFFSETS = (17e-12, -23e-12)
OFFSET_SPREAD = 6e-12
SEGMENTS = 8

def static_sources(bench, codes, trims=True):
    """Register outputs of a lane: segments, CAL, reference, trims and clock reference."""
    vdd = bench.vdd
    if not 1 <= codes["segments"] <= SEGMENTS:
        raise ValueError(f"{codes['segments']} driver segments, not 1 to {SEGMENTS}")
    text = stimulus.codes("en", 2 ** codes["segments"] - 1, SEGMENTS, vdd)
    text += f"Vcal cal 0 0\nVcalb calb 0 {vdd}\n"
    text += stimulus.codes("vc", codes["vref"], 6, vdd)
    text += stimulus.codes("cv", codes["clock_vref"], 6, vdd)
    text += stimulus.codes("rv", REFERENCE_VREF, 6, vdd)
    if trims:
        text += stimulus.trim_code("te", codes["trim_even"], vdd)
        text += stimulus.trim_code("to", codes["trim_odd"], vdd)
    return text


def lane_sources(bench, victim, neighbours, stop):
    """Clocks, resets, the victim's words, the forwarded clock and the neighbour drivers."""
    words = len(victim) // 8
    text = stimulus.clocks() + stimulus.serializer_inputs("vd", victim, words, bench.vdd)
    text += stimulus.forwarded_clock_inputs("fc", bench.vdd)
    for (name, bits, first_edge) in neighbours:
        text += stimulus.neighbour(name, f"tpad_{name}", bits, first_edge, bench.vddq)
    return text + LANE_TRAN.format(stop=stop * 1e12, step=LANE_STEP * 1e12)


def run_settled(bench, deck, name, sources, stop):
    """Run a lane deck from its operating point with every divider in reset, reporting progress as it goes."""

    # find the operating point with the sources held
    # The deck's held branch settles from zero with a transient (see benches/lane.sp), and the run's
    # own operating point starts from its node sets.
    (bench.folder / "rest.raw").unlink(missing_ok=True)
    bench.simulate(deck, f"{name}_op", stimulus.held(sources) + ".csparam rest_run=1\n" + REST_OP,
                   source_stepping=False)
    start = node_sets(*last_values(bench.folder / "rest.raw"))

    # run from it
    text = sources + start + f".csparam rest_run=0\n.csparam progress_step={PROGRESS_STEP:g}\n"
    text += f".csparam run_stop={stop:.6e}\n"
    with reporting(bench.folder / "progress.txt", stop, f"{name} at {bench.corner}"):
        return bench.simulate(deck, name, text)


def last_values(path):
    """Node names and their last values in an ngspice binary raw file."""
    try:
        data = Path(path).read_bytes()
        head, body = data.split(b"Binary:\n", 1)
    except (OSError, ValueError):
        raise ValueError(f"{path} is not an ngspice binary raw file") from None
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[first:first + count]]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} has no readable variable list") from None
    if count < 1 or len(names) != count:
        raise ValueError(f"{path} lists {len(names)} of {count} variables")
    table = np.frombuffer(body[:len(body) // (8 * count) * 8 * count], dtype=float).reshape(-1, count)
    if table.shape[0] < 1:
        raise ValueError(f"{path} holds no data")

    # device-internal nodes carry a # and take no node set
    nodes = [k for k, name in enumerate(names) if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise ValueError(f"{path} holds no node voltages")
    if not np.all(np.isfinite(table[-1, nodes])):
        raise ValueError(f"{path} ends with a node voltage that is not finite")
    return [names[k][2:-1] for k in nodes], table[-1, nodes]


def node_sets(nodes, volts):
    """.nodeset lines for the given node voltages."""
    pairs = [f"v({node})={value:.6g}" for node, value in zip(nodes, volts)]
    return "".join(".nodeset " + " ".join(pairs[k:k + 8]) + "\n" for k in range(0, len(pairs), 8))


def progress_marks(path):
    """Simulated times an ngspice run has logged so far, one a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return []
    marks = []
    for line in lines:
        try:
            marks.append(float(line))
        except ValueError:
            break
    return marks


@contextlib.contextmanager
def reporting(path, stop, label):
    """Print each new progress mark of a run while it goes on, with the time it has taken."""
    path.unlink(missing_ok=True)
    done = threading.Event()
    began = monotonic()

    def watch():
        shown = 0
        while not done.wait(PROGRESS_POLL):
            marks = progress_marks(path)
            if len(marks) > shown:
                moment, seconds = marks[-1], monotonic() - began
                left = seconds * (stop - moment) / moment
                progress(f"{label}: {moment * 1e9:.1f} of {stop * 1e9:.1f} ns after {seconds:.0f} s, "
                         f"about {left:.0f} s to go")
                shown = len(marks)

    thread = threading.Thread(target=watch, daemon=True)
    thread.start()
    try:
        yield
    finally:
        done.set()
        thread.join()


def clock_period(time, volts, level, period, start, stop, name):
    """The period furthest from nominal among a clock's rising edges from start to stop; off by more than
    CLOCK_TOLERANCE, or fewer than two edges, fails."""
    edges = crossings(time, volts, level, rising=True)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise ValueError(f"{name} has {inside.size} rising edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    periods = np.diff(inside)
    worst = float(periods[np.argmax(np.abs(periods - period))])
    if abs(worst - period) > CLOCK_TOLERANCE:
        moment = inside[1 + int(np.argmax(np.abs(periods - period)))]
        raise ValueError(f"{name} period is {worst * 1e12:.2f} ps at {moment * 1e9:.3f} ns, "
                         f"not {period * 1e12:.0f} ps")
    return worst


# the whole lane

def launch(bit):
    """Nominal launch of a victim bit: its serializer word's start plus its place in the word."""
    return stimulus.CLOCK_START + stimulus.DATA_ADVANCE + bit * UI


def run_stop():
    """Stop time of the lane run."""
    return stimulus.CLOCK_START + (SETTLE_WORDS + COMPARED_WORDS + 0.5) * WORD_TIME + READ_MARGIN


def run_lane(bench, codes, near_latency):
    """The lane with the given codes; neighbours placed to arrive NEIGHBOUR_OFFSETS from the victim.

    near_latency is the victim's launch-to-near-pad delay from the pulse deck. A neighbour's bit i
    reaches its near pad with the victim's bit i - 1 plus its offset.
    """
    words = SETTLE_WORDS + COMPARED_WORDS + LATENCY_WORDS
    victim = stimulus.pin_pattern(0, 8 * words)
    neighbours = []
    for name, pin, offset in (("a", -1, NEIGHBOUR_OFFSETS[0]), ("b", 1, NEIGHBOUR_OFFSETS[1])):
        neighbours.append((name, stimulus.pin_pattern(pin, 8 * words + 64), launch(0) + near_latency + offset))
    stop = run_stop()
    extra = lane_sources(bench, victim, neighbours, stop) + static_sources(bench, codes)
    extra += stimulus.deskew_code(codes["deskew"], bench.vdd)
    run_settled(bench, "lane", "lane", extra, stop)
    return stop


def fold(times):
    """Times folded into half a UI either way."""
    return (np.asarray(times) + UI / 2) % UI - UI / 2


def arrival_offsets(time, near_victim, near_a, near_b, start, stop):
    """Each neighbour's near-pad rising crossings less the victim's bit grid, folded into half a UI either way.

    Reflections move a near-pad crossing with the bits before it, so a neighbour whose crossings
    spread over more than OFFSET_SPREAD fails, as a neighbour that wanders or drops edges would.
    """
    victim = crossings(time, near_victim, 0.5 * (near_victim.max() + near_victim.min()), rising=True)
    victim = victim[(victim > start) & (victim < stop)]
    if victim.size < 4:
        raise ValueError(f"the victim's near pad rises {victim.size} times in the compared window")
    grid = victim[0] + float(np.median(fold(victim - victim[0])))
    offsets = []
    for name, near in (("a", near_a), ("b", near_b)):
        edges = crossings(time, near, 0.5 * (near.max() + near.min()), rising=True)
        edges = edges[(edges > start) & (edges < stop)]
        if edges.size < 4:
            raise ValueError(f"neighbour {name}'s near pad rises {edges.size} times in the compared window")
        folded = fold(edges - grid)
        if np.ptp(folded) > OFFSET_SPREAD:
            raise ValueError(f"neighbour {name}'s arrivals spread over {np.ptp(folded) * 1e12:.2f} ps")
        offsets.append(float(np.median(folded)))
    return offsets


def read_moments(time, rclk, vdd, start, stop):
    """Mid-cycle moments of the COMPARED_WORDS retime cycles that begin after start.

    Fewer cycles, or a last moment within half of READ_MARGIN of the record's end, fail.
    """
    edges = crossings(time, rclk, vdd / 2, rising=True)
    moments = edges[edges > start][:COMPARED_WORDS] + WORD_TIME / 2
    if moments.size < COMPARED_WORDS:
        raise ValueError(f"only {moments.size} retime cycles after settling")
    end = min(stop, time[-1])
    if moments[-1] > end - READ_MARGIN / 2:
        raise ValueError(f"the last compared word is read at {moments[-1] * 1e9:.3f} ns, too close to the "
                         f"run's end at {end * 1e9:.3f} ns")
    return moments


def judge_lane(bench, codes, stop, peak_time):
    """Bits, pad eye, energy, clock periods, sampling clock edges and neighbour arrivals of the lane run.

    peak_time is the victim pulse's peak after its launch, from the pulse deck; the pad eye is judged
    over the 127 UI whose centres follow the compared window's start.
    """
    time, (pad, clock_pad, near_victim, near_a, near_b) = bench.wave("pads.txt", 5)
    word_time, (*outputs, rclk) = bench.wave("words.txt", 9)

    # retimed words, read mid-cycle after settling
    start = stimulus.CLOCK_START + SETTLE_WORDS * WORD_TIME
    moments = read_moments(word_time, rclk, bench.vdd, start, stop)

    # even clock low when the RX reset ends, so the even deserialiser counts first
    clock_time, (ck8, clk, clkb, retime_clock) = bench.wave("clocks.txt", 4)
    even, odd = np.interp(stimulus.RESET_RX_END, clock_time, clk), np.interp(stimulus.RESET_RX_END, clock_time, clkb)
    if not even < bench.vdd / 2 < odd:
        raise ValueError(f"clk is at {even:.3f} V and clkb at {odd:.3f} V when the RX reset ends; clk must be low")

    # clocks at their periods from a word before the window to its end
    check = (start - WORD_TIME, moments[-1])
    periods = {name: clock_period(clock_time, volts, bench.vdd / 2, period, *check, name)
               for name, volts, period in (("ck8", ck8, CLOCK_PERIOD), ("clk", clk, CLOCK_PERIOD),
                                           ("clkb", clkb, CLOCK_PERIOD), ("rclk", retime_clock, WORD_TIME))}
    received = measure.bits_from_words(word_time, outputs, moments, bench.vdd)
    sent = stimulus.pin_pattern(0, 254)
    errors, compared, shift = measure.compare(received, sent)

    # pad eye with neighbours switching, each UI judged by the bit sent in it
    first_centre = launch(0) + peak_time
    first_bit = int(np.ceil((start - first_centre) / UI)) + 1
    window_start = first_centre + first_bit * UI - UI / 2
    window_stop = window_start + 127 * UI
    levels = stimulus.pin_pattern(0, first_bit + 127)[first_bit:]
    eye = measure.eye(time, pad, UI, window_start, window_stop, levels=levels)

    # sampling clock edges on the launch grid, and where the neighbours arrived
    rises = {"even": crossings(clock_time, clk, bench.vdd / 2, rising=True),
             "odd": crossings(clock_time, clkb, bench.vdd / 2, rising=True)}
    clock_edges = {side: float(np.median((found[(found > start) & (found < moments[-1])] - launch(0))
                                         % CLOCK_PERIOD)) for side, found in rises.items()}
    offsets = arrival_offsets(time, near_victim, near_a, near_b, start, moments[-1])

    # energy from the separate supplies
    supply_time, (tx, vddq, rx, deskew, clock, clock_vddq) = bench.wave("supplies.txt", 6)
    bits = int(round((moments[-1] - moments[0]) / UI))
    parts = {
        "tx": measure.energy(supply_time, tx, bench.vdd, moments[0], moments[-1], bits),
        "vddq": measure.energy(supply_time, vddq, bench.vddq, moments[0], moments[-1], bits),
        "rx": measure.energy(supply_time, rx, bench.vdd, moments[0], moments[-1], bits),
        "deskew": measure.energy(supply_time, deskew, bench.vdd, moments[0], moments[-1], bits),
        "clock": (measure.energy(supply_time, clock, bench.vdd, moments[0], moments[-1], bits)
                  + measure.energy(supply_time, clock_vddq, bench.vddq, moments[0], moments[-1], bits)) / 16,
    }
    return {"errors": errors, "compared": compared, "shift": shift, "eye": eye, "energy": parts,
            "window": (window_start, window_stop), "periods": periods, "clock_edges": clock_edges,
            "offsets": offsets, "first_bit": first_bit}
