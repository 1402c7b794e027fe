"""Block measurements for the statistical model"""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from haglane import spice, stimulus
from haglane.measure import read_wrdata
from haglane.stimulus import CLOCK_PERIOD, DATA_ADVANCE, EDGE, SOURCE_OHMS, UI, WORD_TIME

ROOT = spice.ROOT
CELLS = ["dlatch", "mux2", "divider2", "driver", "pad", "termination", "bias", "vref_dac", "preamp", "sampler",
         "clock_receiver", "clock_buffer", "deskew_line", "duty_detector"]

# The pulse deck's time step is capped at 2 ps, with KLU where the operating point allows it.
# Against 1 ps, 2 ps moved the victim pulse by 0.93 mV and the spine edges by 0.24 ps, where 4 ps
# had moved them by 3.5 mV and 1 ps. The deskew line's short stages need 1.25 ps. At 2 ps its
# delays read 0.3 ps long at code 63 and 1.6 ps long at code 0, at 1.5 ps 0.65 ps long at code 0,
# and at 1.25 ps at most 0.3 ps long.
MAX_STEP = 2e-12
LINE_STEP = 1.25e-12

# checks
PERIOD_TOLERANCE = 1e-12
STABLE_TOLERANCE = 0.5e-12
STEADY_EDGES = 0.2e-12
MARGINAL = (0.3, 0.7)
SETTLED_VOLTS = 1e-3

# register settings while the blocks are measured
SEGMENTS = 8
VREF_CODE = 24
CLOCK_VREF_CODE = 24
VREF_STEP = 4e-3
NOMINAL_VDD = 0.7

# The receiver's edges are measured at codes 20 to 28 only, because at ss with doubled wire loads
# the clock pad swings about 158 mV and the receiver gave no spine edge at code 16. The trained
# clock_vref is 24, 26 and 22 at tt, ss and ff. Outside the set the model extends the end
# segments, which puts the shift at codes 16 and 32 up to 3 ps off, since the slope grows away
# from code 24.
CLOCK_VREF_CODES = (20, 22, 24, 26, 28)

# pulse deck timing
# After start-up each neighbour sends one bit and then the victim. The serializers start from a
# settled pipeline, so the victim's pad is low and the forwarded clock runs from the first bench
# clock edge. A neighbour's crosstalk falls below TAIL_SHARE of the victim's peak 260 ps into
# its record at every corner, and below 0.03 mV by 300 ps, where the victim's low level is taken.
# So a neighbour's record is cut at NEIGHBOUR_RECORD and taken as zero after, which lets the
# victim go in the first bit of its word and the deck stop 250 ps sooner.
PULSE_RESET_TX = 100e-12
PULSE_RESET_RX = 150e-12
PULSE_CLOCK_START = 200e-12
VICTIM_BIT = 0
NEAR_LATENCY_LEAST = 660e-12
RECORD_ADVANCE = 80e-12
RECORD = 525e-12

# The victim then sends a run of RUN_LENGTH ones, launched once its lone one's record has ended.
# The model follows the run's record as the rising step until one UI after the run's fall is
# launched. At ss the lone one's own fall is still 23 mV above the low level 1.5 UI after its
# arrival and 2.3 mV after 2.7 UI, so 2 ones left runs of 3 to 12 up to 22 mV from their own
# records, where 3 ones leave at most 1.1 mV. With 4 ones the errors fall to 0.3 mV and the
# eye moves by 0.0002 UI, so 3 is used. The tail after a run's fall is about twice the lone
# one's, so the run's record is a UI longer than the lone one's and the run's extra bits. At ff
# with 8 segments its last UI read 0.25 mV, above TAIL_SHARE of the peak, without that UI.
RUN_LENGTH = 3
RUN_BIT = VICTIM_BIT + int(np.ceil(RECORD / UI))
RUN_RECORD = RECORD + RUN_LENGTH * UI
NEIGHBOUR_RECORD = 400e-12
SAMPLE = 0.5e-12
TAIL_SHARE = 1e-3
CLOCK_PERIODS = 4

# clock receiver decks
# The offset and duty cycle at code 24 come from the receiver's own bench, and the edges at each
# clock_vref code from a deck that holds every code on its own copy of the receiver, spine, bias
# and clock_vref ladder. The ladder's output settles with a time constant of about 2 ns, so a
# code stepped during a run is still moving when its edges are read. Against 1 ps, a 3 ps cap
# moved the edges' shifts from code 24 by at most 0.1 ps, and 4 ps by 0.36 ps. Four periods
# put every edge within 0.05 ps of five at tt, ss and ff. The deck runs half a period past the
# fifth, because at ss with doubled wire loads the spine rises up to 92 ps after its pad at code
# 28, which ran past a record that ended half a period after the last pad rise used.
PAD_HARMONICS = 16
CLOCK_ON = 2.3e-9
CODES_CLOCK_ON = 50e-12
CODES_PERIODS = 4
CODES_STEP = 3e-12
PAD_LEVEL = 0.095

# A held code's clock_vref still creeps by about 0.1 mV a period as the receiver's kickback
# builds up, where a code stepped during the run moved it by millivolts a period.
CLOCK_VREF_CREEP = 0.5e-3

# line deck timing
# A code's delay is the sum of its segment delays, each taken from the last two edges of each
# direction that crossed the segment while the code held, so a hold need not outlast the line.
# The codes are held from the top down. After a step the line's own control inverters take a
# while to swing the switch gates, and at ss the delay is within 0.05 ps of its final value after
# 200 ps at code 56 and 80 ps at code 8, so each step waits LINE_SETTLE_FIRST plus
# LINE_SETTLE_PER_CODE times the new code. Steps up settle more slowly. With doubled wire loads at
# ss, code 56's odd path still moved 0.55 ps between its two edges after 200 ps, so the wait per
# code is 3.5 ps, not 2.5 ps. That moved the ss delays at single wire loads by at most 0.14 ps.
LINE_CLOCK_START = 50e-12
LINE_WARM = 2 * CLOCK_PERIOD
LINE_SETTLE_FIRST = 60e-12
LINE_SETTLE_PER_CODE = 3.5e-12
SEGMENT_HOLD = 20e-12
STEP_MARGIN = 5e-12
LINE_DELAY_FIRST = 85e-12
LINE_DELAY_PER_CODE = 2.8e-12
LINE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)

# The line deck loads its clocks with the samplers less their trim banks and reference, which
# hang on these nets and hold still with every trim at 0.
STATIC_GATES = {"t0", "t1", "t2", "t3", "t4", "t5", "t5b", "trim_bias"}
SEGMENT_LONGEST = 40e-12

DELAY_NODES = [f"n{node}" for node in range(17)]
KLU = re.compile(r"^\.option rshunt=1e9 klu$", re.M)
GMIN_SKIPPED = re.compile(r"^\.option gminsteps=0\n", re.M)
OPERATING_POINT = re.compile(r"operating point|op failed|initial timepoint|timestep too small", re.I)

# Plain Newton failed on the operating point of every block deck, and gmin stepping then took up to
# 2000 iterations. At ss the pulse deck spent 29 of its 74 CPU s there, and the segment deck 10 of
# its 12, where source stepping alone reached the same point in about 150 iterations. So the
# model and lane benches start their decks with source stepping. A node set acts only in the plain
# Newton start, so a deck that carries node sets keeps the default sequence, and so does a deck
# that picks its own start with noopiter (the ladder's 64 operating points took 3800 iterations
# with source stepping and 2100 with gmin stepping).
SOURCE_STEPPING = ".option noopiter gminsteps=0\n"
OWN_START = re.compile(r"^\.nodeset|^\.option.*\bnoopiter\b", re.M | re.I)


class Bench:
    """One corner's block measurements: where the header, netlist and run folder are."""

    def __init__(self, corner, folder, header=None, netlist=None, source_stepping=False):
        settings = spice.setting(corner)
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        params = settings["params"]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", settings["vdd"]))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", settings["temp"]))
        self.vddq = float(os.environ.get("SIGNOFF_VDDQ", params["vddq"]))
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", params["rscale"]))
        self.cscale = float(os.environ.get("SIGNOFF_CSCALE", params["cscale"]))
        self.wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", params["wire_scale"]))

        # the reference ladder runs from vdd, so its step follows the supply
        self.vref_step = VREF_STEP * self.vdd / NOMINAL_VDD
        if header is None:
            header = self.folder / "header.spice"
            header.write_text(spice.header(corner))
        if netlist is None:
            netlist = self.folder / "cells.spice"
            netlist.write_text(spice.cells_text(CELLS))
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.segments = SEGMENTS
        self.source_stepping = source_stepping
        self.cpu = {}

    @classmethod
    def adopt(cls, bench):
        """This class's bench for any object with a corner, folder, header and netlist."""
        if isinstance(bench, cls):
            return bench
        return cls(bench.corner, bench.folder, bench.header, bench.netlist, getattr(bench, "source_stepping", False))

    def conditions(self):
        return {"vdd": self.vdd, "vddq": self.vddq, "temp": self.temp, "rscale": self.rscale,
                "cscale": self.cscale, "wire_scale": self.wire_scale}

    def simulate(self, deck, name, extra, replace=None, body=None, source_stepping=None):
        """Run benches/DECK.sp, or the given deck body, with generated sources in extra; return the log.

        source_stepping, when not given, is the bench's own setting. False keeps ngspice's default
        start for a deck whose operating point source stepping does not find.
        """
        if source_stepping is None:
            source_stepping = self.source_stepping
        (self.folder / f"{name}.stimulus.spice").write_text(extra)
        if body is None:
            body = (ROOT / "benches" / f"{deck}.sp").read_text().split("\n", 1)[1]
        body = body.replace(".include stimulus.spice", f".include {name}.stimulus.spice")
        for pattern, line in (replace or {}).items():
            body, count = re.subn(pattern, lambda match: line, body, flags=re.M)
            if count != 1:
                raise ValueError(f"benches/{deck}.sp has {count} lines matching {pattern!r}, not one")
        text = f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n{body}"
        progress(f"{name} deck at {self.corner}: started")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = self.run_with_fallbacks(text, name, own_start=not source_stepping or bool(OWN_START.search(extra + body)))
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        progress(f"{name} deck at {self.corner}: done in {self.cpu[name]:.1f} CPU s")
        return log

    def run_with_fallbacks(self, text, name, own_start=False):
        """Run a deck from source stepping, then with the default start, then without KLU, then with gmin stepping.

        A later attempt runs only when the one before lost its operating point or its time step.
        KLU lost the operating point of some decks at ss or ff, and stalled the time step of a
        line deck that started from code 24, where the default solver runs through.
        """
        attempts = [("the default start", text)]
        if not own_start:
            attempts.insert(0, ("source stepping", text.replace("\n", f"\n{SOURCE_STEPPING}", 1)))
        if KLU.search(text):
            attempts.append(("the default start without KLU", KLU.sub(".option rshunt=1e9", text)))

        # A deck that skips gmin stepping for speed gets it back last, because at ss and 0 C and at
        # ff with 1.2 passives source stepping lost the crosstalk pattern deck's point.
        if GMIN_SKIPPED.search(text):
            attempts.append(("gmin stepping restored", GMIN_SKIPPED.sub("", text)))
        for number, (start, deck) in enumerate(attempts):
            try:
                return spice.run(deck, self.folder, name)
            except spice.SimulationError as error:
                if number == len(attempts) - 1 or not OPERATING_POINT.search(str(error)):
                    raise
                progress(f"{name} deck at {self.corner}: lost its operating point or time step with {start}, "
                         f"running again with {attempts[number + 1][0]}")

    def wave(self, name, columns):
        """Time and the columns of a wrdata file, which must hold exactly that many vectors."""
        time, waves = read_wrdata(self.folder / name)
        if len(waves) != columns:
            raise ValueError(f"{name} holds {len(waves)} vectors, expected {columns}")
        return time, waves


def progress(text):
    print(f"# {text}", flush=True)


def require_corner(name):
    """Stop a bench's command line on a name that is neither a locked corner nor a crossing."""
    try:
        spice.setting(name)
    except ValueError as error:
        sys.exit(str(error))


def command_bench(parser, cells, source_stepping=False):
    """Parse a bench's command line and build its Bench from the sign-off's header and netlist.

    Outside the sign-off the netlist is written from circuits/ into the run folder, which
    --dir must then give.
    """
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        sys.exit("give --dir, or run under the sign-off")
    require_corner(args.corner)
    sys.stdout.reconfigure(line_buffering=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is None:
        Path(args.dir).mkdir(parents=True, exist_ok=True)
        netlist = Path(args.dir) / "cells.spice"
        netlist.write_text(spice.cells_text(cells))
    return args, Bench(args.corner, args.dir, os.environ.get("SIGNOFF_HEADER"), netlist, source_stepping)


def print_cpu():
    """CPU seconds of this process and every simulation it ran."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")


# edges and checks

def crossings(time, volts, level, rising):
    """Times where a waveform crosses a level in one direction, interpolated."""
    volts = np.asarray(volts, dtype=float) - level
    above = volts > 0
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = -volts[index] / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossing_near(time, volts, level, moment, span, rising):
    """The one crossing in a direction within span of moment."""
    found = crossings(time, volts, level, rising)
    found = found[np.abs(found - moment) < span]
    if found.size != 1:
        raise ValueError(f"{found.size} {'rising' if rising else 'falling'} crossings of {level:g} V "
                         f"within {span * 1e12:.0f} ps of {moment * 1e12:.1f} ps, expected one")
    return float(found[0])


def check_period(edges, what, period=CLOCK_PERIOD, tolerance=PERIOD_TOLERANCE):
    """Fail unless successive edges are one clock period apart, within tolerance."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{what}: {edges.size} edges, at least two are needed to check the period")
    gaps = np.diff(edges)
    worst = int(np.argmax(np.abs(gaps - period)))
    if abs(gaps[worst] - period) > tolerance:
        raise ValueError(f"{what}: a period of {gaps[worst] * 1e12:.2f} ps at {edges[worst] * 1e12:.1f} ps, "
                         f"outside {period * 1e12:g} +- {tolerance * 1e12:g} ps")


def check_stable(first, second, what, tolerance=STABLE_TOLERANCE):
    """Fail unless two delays of one held setting agree within tolerance."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ValueError(f"{what}: delay is not finite ({first!r}, {second!r})")
    if abs(second - first) > tolerance:
        raise ValueError(f"{what}: delay moved {(second - first) * 1e12:.2f} ps between two successive edges")


def check_settled(time, volts, start, stop, tolerance, what):
    """Fail unless a level's mean over each clock period stays within tolerance of its last."""
    bounds = np.arange(start, stop - CLOCK_PERIOD / 2, CLOCK_PERIOD)
    if bounds.size < 2 or start < time[0] or stop > time[-1] + 1e-15:
        raise ValueError(f"{what}: no whole periods between {start:g} and {stop:g} s")
    means = []
    for begin in bounds:
        inside = (time >= begin) & (time < begin + CLOCK_PERIOD)
        if inside.sum() < 2:
            raise ValueError(f"{what}: too few samples in the period from {begin:g} s")
        means.append(np.trapezoid(volts[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    spread = np.abs(np.array(means) - means[-1]).max()
    if spread > tolerance:
        raise ValueError(f"{what}: its mean over a period moves {spread * 1e3:.2f} mV between "
                         f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")


def static_codes(bench, vref_codes, clock_vref=None):
    """Driver segments, CAL released, and reference codes as DC levels."""
    text = stimulus.codes("en", 2 ** bench.segments - 1, 8, bench.vdd)
    text += f"Vcal cal 0 0\nVcalb calb 0 {bench.vdd}\n"
    for prefix, code in vref_codes.items():
        text += stimulus.codes(prefix, code, 6, bench.vdd)
    if clock_vref is not None:
        text += stimulus.codes("cv", clock_vref, 6, bench.vdd)
    return text


# pulse deck

def launch(bit):
    """Nominal launch of a bit in the pulse deck: its serializer word's start plus its place in the word."""
    return PULSE_CLOCK_START + DATA_ADVANCE + bit * UI


def pulse_plan():
    """Near-pad edge times of the neighbours and the deck's stop time.

    Neighbour b's record ends where the victim's begins for any transmitter latency from
    NEAR_LATENCY_LEAST up, and a's ends where b's begins. The victim's records start
    RECORD_ADVANCE before their arrival, about a transmitter latency after their launch, so the
    stop leaves half a UI after the run's record for the latency to exceed NEAR_LATENCY_LEAST.
    """
    launched = launch(VICTIM_BIT)
    first_b = launched + NEAR_LATENCY_LEAST - NEIGHBOUR_RECORD
    first_a = first_b - NEIGHBOUR_RECORD
    stop = np.ceil((launch(RUN_BIT) + NEAR_LATENCY_LEAST + RUN_RECORD + UI / 2) * 1e12) * 1e-12
    return {"a": first_a, "b": first_b, "stop": stop}


def bench_clock(name, start, vdd, inverted=False):
    """An 8 GHz bench clock with tanh edges that first crosses mid-level at start, rising unless inverted.

    It is held a quarter period ahead of that. A pulse source puts four breakpoints in every
    period, and ngspice restarts with a tenth of the step after each one.
    """
    omega = 2 * np.pi / CLOCK_PERIOD
    sharpness = 1 / (omega * 0.8 * EDGE / (2 * np.arctanh(0.8)))
    swing = f"tanh({sharpness:.4f}*sin({omega:.6e}*(time-{start:.6e})))"
    held, sign = (vdd, "-") if inverted else (0, "+")
    return (f"B{name} {name}_src 0 V=time<{start - CLOCK_PERIOD / 4:.6e} ? {held} : {vdd}*(1{sign}{swing})/2\n"
            f"R{name} {name}_src {name} {SOURCE_OHMS}\n")


def settled_serializer(instance, even, odd, vdd):
    """Initial conditions that start a serializer as if its even and odd inputs had held those bits for ever.

    Every latch then holds its bit at the operating point, and the output follows the bench
    clock from its first edge instead of showing the latches' arbitrary start for a word and a
    half. The operating point is solved with the latch outputs held, because a .nodeset did not
    keep them.
    """
    names = {"even": ["h0", "h2", "h4", "h6", "l4", "l6", "r04", "m26", "r26", "me", "re"],
             "odd": ["h1", "h3", "h5", "h7", "l5", "l7", "r15", "m37", "r37", "mo", "no", "ro"]}
    text = ""
    for side, level in (("even", even), ("odd", odd)):
        for node in names[side]:
            text += f".ic v({instance}.{node})={vdd * level:g} v({instance}.{node}b)={vdd * (1 - level):g}\n"
    return text


def pulse_sources(bench):
    plan = pulse_plan()
    vdd = bench.vdd

    # bench clock and resets
    text = bench_clock("ck8", PULSE_CLOCK_START, vdd) + bench_clock("ck8b", PULSE_CLOCK_START, vdd, inverted=True)
    for name, end in (("rst_tx", PULSE_RESET_TX), ("rst_rx", PULSE_RESET_RX)):
        text += (f"V{name} {name}_src 0 PWL(0 {vdd} {end * 1e12:g}p {vdd} {(end + EDGE) * 1e12:g}p 0)\n"
                 f"R{name} {name}_src {name} {SOURCE_OHMS}\n")
    text += f"Vfcon fcon_src 0 {vdd}\nRfcon fcon_src fcon {SOURCE_OHMS}\n"
    text += settled_serializer("xtx.xser", 0, 0, vdd) + settled_serializer("xtxc.xser", 1, 0, vdd)

    # The clock pad starts high, and a clock receiver whose hold latch is given that state saves
    # 170 of the operating point's 700 iterations.
    text += f".ic v(xclk.xreceiver.level_t)={vdd}\n"

    # victim words, a lone one and then a run, after a word of zeros that holds from the start
    words = int(np.ceil(plan["stop"] / WORD_TIME)) + 1
    bits = np.zeros(8 * words, dtype=int)
    bits[8 + VICTIM_BIT] = 1
    bits[8 + RUN_BIT:8 + RUN_BIT + RUN_LENGTH] = 1
    for k, levels in enumerate(stimulus.word_levels(bits, words, vdd)):
        text += stimulus.pwl(f"vd{k}", f"vd{k}", levels, PULSE_CLOCK_START + DATA_ADVANCE - WORD_TIME, WORD_TIME)

    # neighbours, one bit each
    count = int(np.ceil(plan["stop"] / UI)) + 2
    for name in ("a", "b"):
        one = np.zeros(count, dtype=int)
        one[1] = 1
        text += stimulus.neighbour(name, f"tpad_{name}", one, plan[name], bench.vddq)
    text += static_codes(bench, {"vc": VREF_CODE}, CLOCK_VREF_CODE)
    return text + f".tran 0.5p {plan['stop'] * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p\n"


def pulses(bench):
    """Victim pulse and run and neighbour pulses at the victim's far pad, the clock pad and the spine edges."""
    plan = pulse_plan()
    bench.simulate("model_pulse", "pulse", pulse_sources(bench))
    time, (near_v, near_a, near_b, far_v, clock_pad, clock_vref, spine, vbp) = bench.wave("pulse.txt", 8)
    if time[-1] < plan["stop"] - 1e-12:
        raise ValueError(f"pulse.txt ends at {time[-1]:g} s, before {plan['stop']:g} s")
    check_settled(time, vbp, launch(VICTIM_BIT), plan["stop"], SETTLED_VOLTS, "vbp in the pulse deck")

    # A clock that is not received closes the eye whatever the pulses are, so it is judged first.
    check_received(time, clock_pad, clock_vref, spine, bench.vdd)
    result = victim_and_neighbours(time, near_v, near_a, near_b, far_v, plan)
    result.update(clock_edges(time, clock_pad, clock_vref, spine, result["far_latency"], bench.vdd))
    return result


def _before(time, peak):
    """The 150 ps that end 100 ps before the peak, where the low level is taken."""
    return (time > time[peak] - 250e-12) & (time < time[peak] - 100e-12)


def victim_landmarks(time, near_v, far_v, launched, until):
    """The victim's lone pulse between its launch and until: far-pad peak index, low level, height,
    transmitter latency to the near pad, and the start of its record from the launch."""
    inside = (time > launched) & (time < until)
    peak = int(np.argmax(np.where(inside, far_v, -np.inf)))
    low = float(np.median(far_v[_before(time, peak)]))
    height = far_v[peak] - low
    if height < 0.05:
        raise ValueError(f"the victim's pulse is {height * 1e3:.1f} mV high")

    # transmitter latency to the near pad, and the record's start
    near_high = float(np.max(near_v[inside]))
    near_low = float(np.median(near_v[(time > launched) & (time < time[peak] - 100e-12)]))
    near = crossing_near(time, near_v, 0.5 * (near_high + near_low), time[peak], 100e-12, rising=True)
    arrival = time[np.nonzero((time < time[peak]) & (far_v - low < 0.02 * height))[0][-1]]
    start = float(np.floor((arrival - launched - RECORD_ADVANCE) / 5e-12) * 5e-12)
    return peak, low, height, near - launched, start


def victim_and_neighbours(time, near_v, near_a, near_b, far_v, plan):
    """Pulse records at the victim's far pad, with the low level taken off.

    Record times count from the nominal launch of the pulse's bit, or of the run's first bit. A
    neighbour's nominal launch is its near-pad crossing less the victim's transmitter latency, so
    its bit arrives with the victim's (zero arrival offset). Each record must begin and end a UI
    below TAIL_SHARE of the victim's peak, so no cursor above that is cut off. The lone one is
    read before the run can reach either pad.
    """
    launched = launch(VICTIM_BIT)
    peak, low, height, latency, start = victim_landmarks(time, near_v, far_v, launched,
                                                         launch(RUN_BIT) + NEAR_LATENCY_LEAST)
    if np.ptp(far_v[_before(time, peak)]) > 0.1e-3:
        raise ValueError(f"the victim's far pad moves {np.ptp(far_v[_before(time, peak)]) * 1e3:.2f} mV "
                         "before its pulse")
    far = crossing_near(time, far_v, low + 0.5 * height, time[peak], 60e-12, rising=True)

    # neighbours first, then the victim and its run, each record clear of the one before
    records, nominal = {}, {}
    for name, near_x in (("a", near_a), ("b", near_b)):
        window = (time > plan[name] - 100e-12) & (time < plan[name] + 100e-12)
        crossing = crossing_near(time, near_x, 0.5 * float(np.max(near_x[window])), plan[name], 50e-12, rising=True)
        nominal[name] = crossing - latency
    nominal["victim"] = launched
    nominal["run"] = launch(RUN_BIT)
    lengths = {"a": NEIGHBOUR_RECORD, "b": NEIGHBOUR_RECORD, "victim": RECORD, "run": RUN_RECORD}
    offsets = start + SAMPLE * np.arange(int(round(RUN_RECORD / SAMPLE)))
    ends = time[0]
    for name in ("a", "b", "victim", "run"):
        if nominal[name] + offsets[0] < ends - 1e-15:
            raise ValueError(f"the {name} record starts {(ends - nominal[name] - offsets[0]) * 1e12:.0f} ps "
                             "before the previous record ends")
        taken = offsets[:int(round(lengths[name] / SAMPLE))]
        records[name] = np.interp(nominal[name] + taken, time, far_v) - low
        ends = nominal[name] + taken[-1]
    if ends > time[-1]:
        raise ValueError("the run's record runs past the end of the pulse deck")

    # every record quiet over its first and last UI, the neighbours then zero to the victim's length
    edge = int(round(UI / SAMPLE))
    limit = TAIL_SHARE * height
    for name, record in records.items():
        for part, values in (("first", record[:edge]), ("last", record[-edge:])):
            if np.abs(values).max() > limit:
                raise ValueError(f"the {name} record reaches {np.abs(values).max() * 1e3:.3f} mV in its {part} UI, "
                                 f"above {TAIL_SHARE:.1%} of the peak")
    if records["run"].max() < height - SETTLED_VOLTS:
        raise ValueError(f"the run of {RUN_LENGTH} ones reaches {records['run'].max() * 1e3:.1f} mV, "
                         f"below the lone one's {height * 1e3:.1f} mV")
    for name in ("a", "b"):
        records[name] = np.concatenate([records[name], np.zeros(records["victim"].size - records[name].size)])
    return {"records": records, "start": float(start), "low": low, "near_latency": latency,
            "far_latency": far - launched, "peak_time": float(time[peak] - launched)}


class ClockLost(ValueError):
    """The forwarded clock reaches its far pad at its period, and the clock receiver gives no spine edge."""

    def __init__(self, swing, middle, clock_vref):
        self.swing, self.middle, self.clock_vref = swing, middle, clock_vref
        super().__init__(f"the clock receiver gives no spine edge while the clock pad swings {swing * 1e3:.1f} mV "
                         f"about {middle * 1e3:.1f} mV at its period, against a clock_vref of {clock_vref * 1e3:.1f} mV")


def check_received(time, pad, clock_vref, spine, vdd):
    """Fail with ClockLost if the spine holds still over the run's last periods while the clock pad swings.

    The pad must cross its own middle at the clock period, or the check fails as any other. A
    pad that never crosses clock_vref counts as a clock the receiver did not take.
    """
    late = time > time[-1] - (CLOCK_PERIODS + 1) * CLOCK_PERIOD
    middle = 0.5 * (pad[late].max() + pad[late].min())
    check_period(crossings(time[late], pad[late], middle, rising=True), "clock pad about its middle")
    if any(crossings(time[late], spine[late], vdd / 2, rising).size for rising in (True, False)):
        return
    raise ClockLost(float(np.ptp(pad[late])), float(middle), float(np.median(clock_vref[late])))


def clock_edges(time, pad, clock_vref, spine, far_latency, vdd):
    """Clock pad crossings of clock_vref and the spine edges they cause, on the launch grid.

    A clock pad edge belongs to the bit whose launch, delayed by the victim's far-pad latency,
    lies nearest to it; the forwarded clock's 1 bits must come out even.
    """
    margin = pad - clock_vref
    rising = crossings(time, margin, 0.0, rising=True)
    falling = crossings(time, margin, 0.0, rising=False)
    spine_rising = crossings(time, spine, vdd / 2, rising=True)
    spine_falling = crossings(time, spine, vdd / 2, rising=False)

    # the last whole periods of the run whose spine edges fall inside the record
    rising = rising[rising < time[-1] - CLOCK_PERIOD]
    whole = [edge for edge in rising if falling[falling > edge].size
             and spine_rising[spine_rising > edge].size and spine_falling[spine_falling > falling[falling > edge][0]].size]
    rising = np.array(whole)[-CLOCK_PERIODS - 1:]
    if rising.size < CLOCK_PERIODS + 1:
        raise ValueError(f"the pulse deck holds {rising.size} clock periods with their spine edges, "
                         f"not {CLOCK_PERIODS + 1}")
    check_period(rising, "clock pad")
    rows = []
    for edge in rising[1:]:
        bit = int(round((edge - far_latency - launch(0)) / UI))
        if bit % 2 or abs(edge - far_latency - launch(bit)) > UI / 4:
            raise ValueError(f"the clock pad rises {(edge - launch(bit)) * 1e12:.1f} ps after bit {bit}'s launch, "
                             "not on an even bit")
        fall = falling[falling > edge][0]
        rows.append({"bit": bit, "pad_rise": edge - launch(bit), "pad_fall": fall - launch(bit),
                     "spine_rise": spine_rising[spine_rising > edge][0] - launch(bit),
                     "spine_fall": spine_falling[spine_falling > fall][0] - launch(bit)})
    check_period(spine_rising[(spine_rising > rising[0]) & (spine_rising < rising[-1] + UI)], "spine")
    for name in ("spine_rise", "spine_fall"):
        for one, two in zip(rows[:-1], rows[1:]):
            check_stable(one[name], two[name], f"clock_vref code {CLOCK_VREF_CODE}, {name.replace('_', ' ')}")

    # The pad's period is taken a whole number of periods after the last even launch, where the
    # periods used above run, and checked against the period before. At the launch itself it lay
    # about a transmitter latency earlier, in the clock's first periods, which at ss with doubled
    # wire loads still carry the pad's long first high level.
    last = rows[-1]["bit"]
    begin = launch(last) + CLOCK_PERIOD * np.floor((rising[-1] - launch(last)) / CLOCK_PERIOD)
    offsets = SAMPLE * np.arange(int(round(CLOCK_PERIOD / SAMPLE)))
    period = np.interp(begin + offsets, time, pad)
    earlier = np.interp(begin - CLOCK_PERIOD + offsets, time, pad)
    for name, pick in (("high", np.max), ("low", np.min)):
        if abs(pick(period) - pick(earlier)) > SETTLED_VOLTS:
            raise ValueError(f"the clock pad's {name} level moves {abs(pick(period) - pick(earlier)) * 1e3:.2f} mV "
                             "between periods")
    check_period(rising[1:], "clock pad", tolerance=STEADY_EDGES)
    edges = {name: float(np.mean([row[name] for row in rows]))
             for name in ("pad_rise", "pad_fall", "spine_rise", "spine_fall")}
    return {"clock_pad": period, "edges": edges}


# line deck

def settling(code):
    """Time a step down to code is given before its window opens."""
    return LINE_SETTLE_FIRST + code * LINE_SETTLE_PER_CODE


def windows(codes=LINE_CODES[::-1]):
    """Start and end of the window in which each code is measured, and the steps between them.

    The first code's window opens once the clock has run LINE_WARM through the whole line, and
    every later one once its step's control edge and its settling time have passed. Every window
    is two periods and the slowest segment long, so each segment sees two edges of each direction
    in it whatever its phase, and it closes before the next control edge starts.
    """
    length = 2 * CLOCK_PERIOD + SEGMENT_HOLD + STEP_MARGIN
    starts = [LINE_CLOCK_START + LINE_WARM + LINE_DELAY_FIRST + codes[0] * LINE_DELAY_PER_CODE]
    steps = []
    for code in codes[1:]:
        steps.append(starts[-1] + length + EDGE / 2)
        starts.append(steps[-1] + EDGE / 2 + settling(code))
    starts = np.array(starts)
    return starts, starts + length, np.array(steps)


def code_bits(code):
    """Line control levels of a code: c0..c2 binary, g0..g6 thermometer."""
    bits = {f"dc{bit}": (code >> bit) & 1 for bit in range(3)}
    bits.update({f"dg{group}": int(group < code >> 3) for group in range(7)})
    return bits


def clock_load(netlist, name="sampler"):
    """A subcircuit NAME_load: the given one less what hangs on its trim inputs, as a clock load.

    Devices whose gate is a trim input, the sign inverter's output or the trim reference go,
    and then every group of devices left that reaches no port but the supplies and trim inputs.
    """
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    ports = found.group(1).split()
    lines = [line for line in found.group(2).splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"subcircuit {name} continues a line, which clock_load does not read")
    supplies = {"vdd", "vss", "0"}

    def nets(line):
        fields = line.split()
        return fields[1:5] if fields[0][0] in "Nn" else fields[1:3]

    kept = [line for line in lines if not (line[0] in "Nn" and line.split()[2] in STATIC_GATES)]

    # groups of nets joined through the devices kept
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for line in kept:
        joined = [net for net in nets(line) if net not in supplies]
        for net in joined[1:]:
            group[root(net)] = root(joined[0])
    live = {root(port) for port in ports if port not in supplies and port not in STATIC_GATES}
    kept = [line for line in kept if any(root(net) in live for net in nets(line) if net not in supplies)]
    clock = ports[2]
    if not any(line[0] in "Nn" and line.split()[2] == clock for line in kept):
        raise ValueError(f"the clock load of {name} has no device on its clock {clock}")
    return f".subckt {name}_load {' '.join(ports)}\n" + "\n".join(kept) + f"\n.ends {name}_load\n"


def line_sources(bench, codes=LINE_CODES[::-1]):
    vdd = bench.vdd
    starts, ends, steps = windows(codes)
    text = clock_load(Path(bench.netlist).read_text())
    text += bench_clock("clock", LINE_CLOCK_START, vdd)
    text += f"Vrst rst_rx 0 PWL(0 {vdd} 20p {vdd} 32p 0)\n"

    # control bits, each moved over one bench edge at its steps
    levels = [code_bits(code) for code in codes]
    for name in levels[0]:
        points = [(0.0, vdd * levels[0][name])]
        for moment, old, new in zip(steps, levels[:-1], levels[1:]):
            if new[name] != old[name]:
                points += [(moment - EDGE / 2, vdd * old[name]), (moment + EDGE / 2, vdd * new[name])]
        shape = " ".join(f"{moment * 1e12:.3f}p {value}" for moment, value in points)
        shape = f"PWL({shape})" if len(points) > 1 else f"{points[0][1]}"
        text += f"V{name} {name}_src 0 {shape}\nR{name} {name}_src {name} {SOURCE_OHMS}\n"

    # The odd sampler evaluates at the operating point, and the solver took 1500 iterations to
    # find it balanced between its two states, so both samplers and their latches start decided.
    text += "".join(f".ic v({node})={vdd} v({node}b)=0\n" for node in ("qe", "qo", "ae", "ao"))
    return text + f".tran 0.5p {np.ceil(ends[-1] * 1e12):.0f}p 0 {LINE_STEP * 1e12:g}p\n"


def chain(rising):
    """Nodes an edge passes from the spine to the sampling clock, with the direction it has at each."""
    points = [("spine", rising)]
    direction = rising
    for node in DELAY_NODES:
        direction = not direction
        points.append((node, direction))
    points.append(("clk" if rising else "clkb", True))
    return points


def segments(time, waves, rising, vdd, after=0.0):
    """Each segment's crossings by edges that entered the line in one direction: (entries, delays) pairs.

    A segment runs from one node of the chain to the next, and an edge's exit is the first
    crossing of the next node after its entry. Only edges that enter from after on must cross
    within SEGMENT_LONGEST, because at ss with doubled wire loads the line at code 63 swallows the
    clock's first pulse at n12 while it warms up.
    """
    points = chain(rising)
    edges = [crossings(time, waves[name], vdd / 2, direction) for name, direction in points]
    found = []
    for (name, _), entries, exits in zip(points[1:], edges[:-1], edges[1:]):
        index = np.searchsorted(exits, entries)
        entries = entries[index < exits.size]
        delays = exits[index[index < exits.size]] - entries
        late = delays[entries >= after]
        if np.any(late > SEGMENT_LONGEST):
            raise ValueError(f"an edge takes {late.max() * 1e12:.1f} ps to reach {name}")
        found.append((entries, delays))
    return found


def line_delays(time, waves, vdd, codes=LINE_CODES[::-1]):
    """Delay from the line input to clk rising (even) and to clkb rising (odd) at each held code.

    Every segment contributes the mean of the last two edges of the path's direction that
    crossed it inside the code's window, and the sums over those two edges must agree.
    """
    starts, ends, _ = windows(codes)
    result = {}
    for side, rising in (("even", True), ("odd", False)):
        found = segments(time, waves, rising, vdd, after=starts[0])
        entries = found[0][0]
        check_period(entries[entries > LINE_CLOCK_START + LINE_WARM], f"line input, {side} path")
        values = []
        for code, begin, end in zip(codes, starts, ends):
            pairs = []
            for number, (entry, delay) in enumerate(found):
                inside = np.nonzero((entry >= begin) & (entry + delay <= end))[0]
                if inside.size < 2:
                    raise ValueError(f"code {code}: {inside.size} {side}-path edges crossed segment {number} "
                                     "while the line held the code, two are needed")
                pairs.append(delay[inside[-2:]])
            first, second = np.sum(pairs, axis=0)
            check_stable(first, second, f"code {code}, {side} path")
            values.append(0.5 * (first + second))
        result[side] = np.array(values)
    return result


def every_code(codes, delays):
    """Delays at codes 0 to 63, linear between the measured codes, which must include 0 and 63."""
    codes = np.asarray(codes)
    if codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
        raise ValueError(f"measured codes {codes.tolist()} do not rise from 0 to 63")
    return np.interp(np.arange(64), codes, delays)


def line(bench, codes=LINE_CODES[::-1]):
    """Deskew line delays at the given codes, stepped from one to the next while the clock runs."""
    bench.simulate("model_line", "line", line_sources(bench, codes))
    names = ["spine"] + DELAY_NODES + ["clk", "clkb"]
    time, waves = bench.wave("line.txt", len(names))
    if time[-1] < windows(codes)[1][-1] - 1e-12:
        raise ValueError(f"line.txt ends at {time[-1]:g} s, before the last code's window closes")
    return line_delays(time, dict(zip(names, waves)), bench.vdd, codes)


# clock receiver

def receiver(bench, clock_pad):
    """Receiver figures on the pulse deck's own clock pad waveform: offset, duty cycle and edges per code."""
    log = bench.simulate("clock_receiver", "receiver", "", replace={r"^Vpad .*$": pad_source(clock_pad, CLOCK_ON)})
    names = ["offset_mv", "trip_spread_mv", "period_ps", "duty_cycle_error_ps", "spine_duty_cycle_error_ps", "supply_ua"]
    found = spice.values(log, [f"clock_receiver.{name}" for name in names])
    values = {name: found[f"clock_receiver.{name}"] for name in names}
    if abs(values["period_ps"] - CLOCK_PERIOD * 1e12) > PERIOD_TOLERANCE * 1e12:
        raise ValueError(f"the receiver bench's pad period reads {values['period_ps']:.2f} ps")
    values.update(receiver_edges(bench, clock_pad))
    for kind in ("rise", "fall"):
        shift = values[f"{kind}_{CLOCK_VREF_CODES[-1]}"] - values[f"{kind}_{CLOCK_VREF_CODES[0]}"]
        values[f"{kind}_shift_ps_per_code"] = shift / (CLOCK_VREF_CODES[-1] - CLOCK_VREF_CODES[0])
    return values


def codes_deck(bench, clock_pad):
    """A deck with one receiver, spine, bias and clock_vref ladder at each code, all on one pad."""
    lines = ["* clock receiver edges against clock_vref", ".param vt_sigma=0", ".option rshunt=1e9",
             ".include circuits/clock_path.inc", "",
             ".subckt receiver_code pad c0 c1 c2 c3 c4 c5 spine cvref vdd vss",
             "Xbias vbp vbn vdd vss bias",
             "Xcvref c0 c1 c2 c3 c4 c5 cvref vdd vss vref_dac",
             "Xreceiver pad cvref vbp rx_out rx_outb vdd vss clock_receiver",
             "Xspine rx_out spine tap tapb vdd vss clock_spine",
             "Xline spine vdd vss line_input",
             ".ends receiver_code", "", "Vdd vdd 0 {vdd}", "Vramp ramp 0 0",
             pad_source(clock_pad, CODES_CLOCK_ON)]
    for code in CLOCK_VREF_CODES:
        lines.append(stimulus.codes(f"k{code}_", code, 6, bench.vdd).rstrip("\n"))
        bits = " ".join(f"k{code}_{bit}" for bit in range(6))
        lines.append(f"Xcode{code} pad {bits} spine{code} cvref{code} vdd 0 receiver_code")
        lines.append(f".ic v(xcode{code}.xreceiver.level_c)={bench.vdd}")
    stop = CODES_CLOCK_ON + (CODES_PERIODS + 1.5) * CLOCK_PERIOD
    vectors = " ".join(["v(pad)"] + [f"v(spine{code}) v(cvref{code})" for code in CLOCK_VREF_CODES])
    lines += [".control", f"tran 0.5p {stop * 1e12:.0f}p 0 {CODES_STEP * 1e12:g}p", f"wrdata codes.txt {vectors}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receiver_edges(bench, clock_pad):
    """Spine edges after the pad's crossings of PAD_LEVEL at each clock_vref code, in ps."""
    bench.simulate("clock_receiver", "codes", "", body=codes_deck(bench, clock_pad).split("\n", 1)[1])
    time, waves = bench.wave("codes.txt", 1 + 2 * len(CLOCK_VREF_CODES))
    return code_edges(time, waves, bench.vdd)


def code_edges(time, waves, vdd):
    """Spine rise and fall delays after the pad's crossings at each code, from the code deck's waves.

    The waves are the pad and then each code's spine and clock_vref. Each code's edges come from
    the last two periods that begin a whole period before the record ends, which must agree, and
    its clock_vref must hold still over them.
    """
    pad = waves[0]
    rising = crossings(time, pad, PAD_LEVEL, rising=True)
    falling = crossings(time, pad, PAD_LEVEL, rising=False)
    rising = rising[rising < time[-1] - CLOCK_PERIOD][-3:]
    check_period(rising, "pad of the code deck")
    values = {}
    for index, code in enumerate(CLOCK_VREF_CODES):
        spine, level = waves[1 + 2 * index], waves[2 + 2 * index]
        for kind, pad_edges in (("rise", rising[-2:]), ("fall", [falling[falling > edge][0] for edge in rising[-3:-1]])):
            spine_edges = crossings(time, spine, vdd / 2, rising=kind == "rise")
            if any(not np.any(spine_edges > edge) for edge in pad_edges):
                raise ValueError(f"clock_vref code {code}: no spine {kind} after a pad {kind} of the code deck")
            delays = [spine_edges[spine_edges > edge][0] - edge for edge in pad_edges]
            check_stable(delays[0], delays[1], f"clock_vref code {code}, spine {kind}")
            values[f"{kind}_{code}"] = 1e12 * 0.5 * (delays[0] + delays[1])
        check_settled(time, level, rising[0], rising[-1], CLOCK_VREF_CREEP, f"clock_vref at code {code}")
    return values


def pad_source(period, start, harmonics=PAD_HARMONICS):
    """Source lines that repeat one sampled period of the pad from start on, for the receiver deck.

    The period is written as a Fourier series in a B source, because a PWL breakpoint every few
    samples held the time step near 0.3 ps. It is switched on over 10 ps at the first time after
    start where the period is at its lowest.
    """
    count = period.size
    coefficients = np.fft.rfft(period) / count
    terms = [f"{coefficients[0].real:.7g}"]
    for harmonic in range(1, harmonics + 1):
        amplitude = 2 * abs(coefficients[harmonic])
        angle = float(np.angle(coefficients[harmonic]))
        terms.append(f"{amplitude:.7g}*cos({2 * np.pi * harmonic / CLOCK_PERIOD:.9g}*time+{angle:.7g})")
    lowest = SAMPLE * int(np.argmin(period))
    switch = lowest + CLOCK_PERIOD * np.ceil((start - lowest) / CLOCK_PERIOD)
    return (f"Vpad_on pad_on 0 pwl(0 0 {(switch - 5e-12) * 1e12:.2f}p 0 {(switch + 5e-12) * 1e12:.2f}p 1)\n"
            f"Bpad pad ramp V=v(pad_on)*({'+'.join(terms)})")


# composition

def sampling_instants(edges, line_delays_by_side, pad_to_decision):
    """Absolute sampling instants on the launch grid for every deskew code.

    Times are on the launch grid, where bit n of a pin is launched at n UI (its serializer word's
    nominal start plus n mod 8 UI) and the forwarded clock's 1 bits are the even bits, so the
    spine edge times hold the transmitter, the clock line, the pad and the receiver. A sampler's
    instant is its clock edge (spine edge plus line delay) less its pad-to-decision delay, the
    even sampler following the spine's rise and the odd one its fall.
    """
    even = edges["spine_rise"] + np.asarray(line_delays_by_side["even"]) - pad_to_decision["even"]
    odd = edges["spine_fall"] + np.asarray(line_delays_by_side["odd"]) - pad_to_decision["odd"]
    return even, odd


def measure(bench_like, details=None):
    """Every block measurement at the bench's corner, as the model's parameter record.

    The driver's segment count is calibrated first and set on the bench, because the pulse deck
    enables that many segments and every later deck of the bench's caller must use the same.
    details, a dict if given, receives the segment choice as soon as it is made, and the
    intermediate results and the CPU time of each deck at the end.
    """
    from haglane import frontend, segments

    bench = Bench.adopt(bench_like)
    choice = segments.calibrate(bench)
    if bench is not bench_like:
        bench_like.segments = bench.segments
    if details is not None:
        details["segments"] = choice
    front = frontend.measure(bench)
    pulse = pulses(bench)
    clock_receiver = receiver(bench, pulse["clock_pad"])
    held = line(bench)
    measured = {side: values[::-1] for side, values in held.items()}
    delays = {side: every_code(LINE_CODES, values) for side, values in measured.items()}
    even, odd = sampling_instants(pulse["edges"], delays, front["pad_to_decision"])

    nominal = CLOCK_VREF_CODES.index(CLOCK_VREF_CODE)
    rise = np.array([clock_receiver[f"rise_{code}"] for code in CLOCK_VREF_CODES]) * 1e-12
    fall = np.array([clock_receiver[f"fall_{code}"] for code in CLOCK_VREF_CODES]) * 1e-12
    levels = np.asarray(front["ladder"])
    slope = float(np.polyfit(np.arange(64), levels, 1)[0])
    record = {
        "corner": bench.corner,
        "conditions": bench.conditions(),
        "ui_s": UI,
        "pulse": {"dt_s": SAMPLE, "start_s": pulse["start"], "victim_v": pulse["records"]["victim"].tolist(),
                  "run_length": RUN_LENGTH, "victim_run_v": pulse["records"]["run"].tolist(),
                  "neighbour_a_v": pulse["records"]["a"].tolist(), "neighbour_b_v": pulse["records"]["b"].tolist(),
                  "low_v": pulse["low"]},
        "clock_pad": {"dt_s": SAMPLE, "start_s": 0.0, "period_v": pulse["clock_pad"].tolist()},
        "clock_receiver": {"codes": list(CLOCK_VREF_CODES), "rise_shift_s": (rise - rise[nominal]).tolist(),
                           "fall_shift_s": (fall - fall[nominal]).tolist(), "mv_per_code": slope,
                           "offset_v": clock_receiver["offset_mv"] * 1e-3,
                           "spine_duty_cycle_error_s": clock_receiver["spine_duty_cycle_error_ps"] * 1e-12},
        "sampling": {"clock_vref_code": CLOCK_VREF_CODE, "even_s": even.tolist(), "odd_s": odd.tolist(),
                     "measured_codes": list(LINE_CODES)},
        "front_end": {"pad_to_decision_s": front["pad_to_decision"], "trip_v": front["trip"],
                      "trim_step_v": front["trim_step"]},
        "vref": {"levels_v": levels.tolist()},
    }
    if details is not None:
        details.update({"pulse": pulse, "receiver": clock_receiver, "line": delays, "line_measured": measured,
                        "front": front, "cpu": dict(bench.cpu)})
    return record


def figures(record, details):
    """The corner's headline figures as name = value pairs, in ps, mV, uA and CPU seconds."""
    pulse = record["pulse"]
    victim = np.asarray(pulse["victim_v"])
    offsets = pulse["start_s"] + pulse["dt_s"] * np.arange(victim.size)
    peak = offsets[int(np.argmax(victim))]
    values = {"pulse_peak_mv": 1e3 * victim.max(), "pulse_peak_ps": 1e12 * peak}
    for name, cursor in (("pre", -1), ("post1", 1), ("post2", 2), ("post3", 3)):
        values[f"cursor_{name}_mv"] = 1e3 * float(np.interp(peak + cursor * UI, offsets, victim))
    run = np.asarray(pulse["victim_run_v"])
    run_offsets = pulse["start_s"] + pulse["dt_s"] * np.arange(run.size)
    for name, bit in (("last_one", RUN_LENGTH - 1), ("next_zero", RUN_LENGTH)):
        values[f"run_{name}_mv"] = 1e3 * float(np.interp(peak + bit * UI, run_offsets, run))
    for name in ("a", "b"):
        trace = np.asarray(pulse[f"neighbour_{name}_v"])
        values[f"crosstalk_{name}_high_mv"] = 1e3 * trace.max()
        values[f"crosstalk_{name}_low_mv"] = 1e3 * trace.min()

    front = record["front_end"]
    for side in ("even", "odd"):
        values[f"pad_to_decision_{side}_ps"] = 1e12 * front["pad_to_decision_s"][side]
        values[f"trip_{side}_mv"] = 1e3 * front["trip_v"][side]
        values[f"trim_step_{side}_mv"] = 1e3 * front["trim_step_v"][side]
        values[f"trip_band_{side}_mv"] = 1e3 * details["front"]["band"][side]
        delays = np.asarray(details["line"][side])
        values[f"line_{side}_code0_ps"] = 1e12 * delays[0]
        values[f"line_{side}_range_ps"] = 1e12 * (delays[-1] - delays[0])
        values[f"line_{side}_step_max_ps"] = 1e12 * np.diff(delays).max()
        values[f"line_{side}_step_min_ps"] = 1e12 * np.diff(delays).min()

    edges = details["pulse"]["edges"]
    values["receiver_spine_rise_ps"] = 1e12 * (edges["spine_rise"] - edges["pad_rise"])
    values["receiver_spine_fall_ps"] = 1e12 * (edges["spine_fall"] - edges["pad_fall"])
    for name in ("rise_shift_ps_per_code", "fall_shift_ps_per_code", "duty_cycle_error_ps",
                 "spine_duty_cycle_error_ps", "offset_mv", "trip_spread_mv", "supply_ua"):
        values[f"receiver_{name}"] = details["receiver"][name]
    values["vref_mv_per_code"] = 1e3 * record["clock_receiver"]["mv_per_code"]
    for name, seconds in details["cpu"].items():
        values[f"cpu_{name}_s"] = seconds
    return values


def main():
    parser = argparse.ArgumentParser(description="Block measurements for the model at one corner, outside the sign-off")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args()

    bench = Bench(args.corner, args.dir, source_stepping=True)
    details = {}
    try:
        record = measure(bench, details)
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"block measurements at {args.corner} failed: {error}")
    generated = f"python3 -m haglane.blocks --corner {args.corner} --out {args.out} (generated file, do not edit)"
    count = details["segments"].count
    Path(args.out).write_text(json.dumps({"generated_by": generated, "segments": count, **record}, indent=1) + "\n")
    for name, value in figures(record, details).items():
        print(f"{name} = {value:.4g}")
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    main()
