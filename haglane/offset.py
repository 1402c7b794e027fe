"""Offset bench over fixed mismatch seeds"""

import argparse
import os
import re
import resource
import subprocess
import sys
import zlib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from haglane import blocks, frontend, spice, stimulus
from haglane.stimulus import CLOCK_PERIOD, UI

ROOT = spice.ROOT
INSTANCE_DRAW = re.compile(r"delvtrand=\{vt_sigma\*agauss\(0,1,1\)\}")
QUESTION = re.compile(r"\? *y/n|\(y/n\)", re.I)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*\n?", re.M | re.S | re.I)


# mismatch draws

def subcircuits(text):
    """Subcircuit definitions of a netlist by lower-case name: (port and parameter text, body)."""
    return {match[1].lower(): (match[2], match[3]) for match in SUBCIRCUIT.finditer(text)}


def instance_cell(line):
    """The subcircuit an X line instantiates: the last field before any name=value parameter."""
    fields = line.split()
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise ValueError(f"cannot read the subcircuit of {line!r}")
    return names[-1]


def draws(seed, instance, count):
    """Standard normal draws of one instance's devices, fixed by the seed and the instance's name."""
    generator = np.random.default_rng([seed, zlib.crc32(instance.lower().encode())])
    return generator.standard_normal(count)


def mismatched_copy(cell, instance, seed, definitions):
    """A copy of a subcircuit named CELL__INSTANCE whose devices carry their own fixed threshold draws."""
    if cell.lower() not in definitions:
        raise ValueError(f"no subcircuit {cell} for instance {instance}")
    header, body = definitions[cell.lower()]
    lines = body.splitlines()
    devices = [index for index, line in enumerate(lines) if line[:1].lower() == "n"]
    values = draws(seed, instance, len(devices))
    for index, value in zip(devices, values):
        line, count = INSTANCE_DRAW.subn(f"delvtrand={{vt_sigma*({value:.6f})}}", lines[index])
        if count != 1:
            raise ValueError(f"device line {lines[index].split()[0]} of {cell} has {count} mismatch draws, not one")
        lines[index] = line
    nested = [line.split()[0] for line in lines if line[:1].lower() == "x"]
    if nested:
        raise ValueError(f"{cell} instantiates {', '.join(nested)}, and only leaf cells get their own draws")
    name = f"{cell}__{instance}".lower()
    return name, f".subckt {name}{header}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def with_mismatch(body, netlist, seed, only=None):
    """A deck body in which every instance of a subcircuit uses its own copy with fixed draws.

    The copies come from the netlist's cells and the deck's own subcircuits. The header's seed is
    left alone, because a second .option seed does not override it. With only, just the named
    instances are drawn, and each of them must be in the deck.
    """
    definitions = subcircuits(netlist)
    definitions.update(subcircuits(body))
    copies, lines, drawn = [], [], set()
    for line in body.splitlines():
        instance = line.split()[0] if line[:1].lower() == "x" else None
        if instance and (only is None or instance in only):
            cell = instance_cell(line)
            name, text = mismatched_copy(cell, instance, seed, definitions)
            copies.append(text)
            drawn.add(instance)
            fields = line.split()
            position = max(index for index, field in enumerate(fields) if field == cell)
            line = " ".join(fields[:position] + [name] + fields[position + 1:])
        lines.append(line)
    missing = sorted(set(only or ()) - drawn)
    if missing:
        raise ValueError(f"the deck has no instance {', '.join(missing)}")
    return "".join(copies) + "\n".join(lines) + "\n"


# interactive ngspice

class Session:
    """An ngspice process in pipe mode, which a search stops, reads and steers between time points."""

    MARK = "offset.session.mark"

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=spice.spiceinit(self.folder))
        self.log = open(self.folder / f"{name}.out", "w")
        self.name = name
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.stops = 0
        self.command("echo started")

    def command(self, text):
        """Run control lines and return what they printed; any ngspice error or question raises."""
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = ""
        while f"\n{self.MARK}\n" not in f"\n{output}":
            chunk = os.read(self.process.stdout.fileno(), 65536).decode(errors="replace")
            if not chunk or QUESTION.search(output + chunk):
                self.log.write(output + chunk)
                raise spice.SimulationError(f"{self.name}: ngspice stopped during {text.splitlines()[0]!r}; "
                                            f"see {self.folder / self.name}.out")
            output += chunk
        output = output[:output.rindex(self.MARK)]
        self.log.write(output)
        found = [line.strip() for line in output.splitlines() if spice._ERROR.search(line)]
        if found:
            raise spice.SimulationError(f"{self.name}: {found[:3]}; see {self.folder / self.name}.out")
        return output

    def run_to(self, moment, first=None):
        """Advance the transient to just past moment; first is the tran line that starts it."""
        # A stop on time itself sets a breakpoint, after which the step restarts at a tenth, so the
        # stop watches a source that follows time and lands on the first point past the moment.
        output = self.command(f"stop when v(elapsed) > {moment * 1e9:.6f}\n{first or 'resume'}\ndelete all")
        self.stops += 1
        if "condition met" not in output:
            raise spice.SimulationError(f"{self.name}: the transient did not stop at {moment:g} s")

    def read(self, names):
        """The latest value of each vector expression, by name."""
        lines = [f"let read_{index} = ({name})[length(time)-1]" for index, name in enumerate(names)]
        lines.append("print " + " ".join(f"read_{index}" for index in range(len(names))))
        found = spice.values(self.command("\n".join(lines)), [f"read_{index}" for index in range(len(names))])
        return [found[f"read_{index}"] for index in range(len(names))]

    def alter(self, settings):
        self.command("\n".join(f"alter {source} dc = {value:.9g}" for source, value in settings.items()))

    def close(self, vectors, path):
        """Write the waves so far and end the process."""
        self.command(f"wrdata {path} " + " ".join(vectors))
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.log.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


# deck sources

FIRST_EDGE = 150e-12
CLOCK_DELAY = 8e-12
LEVEL_EDGE = 10e-12
REGISTER_EDGE = 50e-12

# A stop lands up to a time step past its moment, so a move starts later than the largest step.
CONTROL_DELAY = 5e-12
SIDES = ("even", "odd")
TRIM_PREFIX = {"even": "te", "odd": "to"}


def edge(period, side="even"):
    """Nominal time of a sampling edge at the sampler's clock pin."""
    return FIRST_EDGE + CLOCK_DELAY + period * CLOCK_PERIOD + (UI if side == "odd" else 0.0)


def trim_levels(side, trim, vdd):
    """Levels of a sampler's trim bits, sign and magnitude, by control name."""
    if not -31 <= trim <= 31:
        raise ValueError(f"trim {trim} is outside -31 to 31")
    value = abs(trim) | (32 if trim < 0 else 0)
    return {f"{TRIM_PREFIX[side]}{bit}": vdd * ((value >> bit) & 1) for bit in range(6)}


def control(name, level, length):
    """A register bit or level that the search moves while the transient runs.

    Three DC sources hold the level it moves from, the level it moves to and the moment the
    move starts, in nanoseconds. The search alters all three while the transient is stopped,
    with the move starting just after the stop, so the control stays continuous. Steps in the
    DC sources themselves made the time step collapse.
    """
    ramp = f"min(1,max(0,(time-v({name}_at)*1e-9)/{length:.4e}))"
    shape = f"({ramp})^3*(10-15*{ramp}+6*{ramp}^2)"
    return (f"V{name}_from {name}_from 0 dc {level:.9g}\nV{name}_to {name}_to 0 dc {level:.9g}\n"
            f"V{name}_at {name}_at 0 dc 0\n"
            f"B{name} {name}_src 0 V=v({name}_from)+(v({name}_to)-v({name}_from))*{shape}\n"
            f"R{name} {name}_src {name} {stimulus.SOURCE_OHMS}\n")


def moves(name, old, new, moment):
    """Source settings that move a control from old to new, starting at moment."""
    return {f"v{name}_from": old, f"v{name}_to": new, f"v{name}_at": (moment + CONTROL_DELAY) * 1e9}


def initial_controls(vdd, pad_level):
    """Every control at the start: pad levels, CAL released and trims at 0."""
    levels = {f"level_{side}": pad_level for side in SIDES}
    levels.update({"cal": 0.0, "calb": vdd})
    for side in SIDES:
        levels.update(trim_levels(side, 0, vdd))
    return levels


def sources(vdd, vref_code, pad_level):
    """Clocks, reference code, and the pad levels, CAL and trims at their start."""
    text = blocks.bench_clock("clock", FIRST_EDGE, vdd) + blocks.bench_clock("clock_b", FIRST_EDGE, vdd, inverted=True)
    text += stimulus.codes("vc", vref_code, 6, vdd)
    text += "Belapsed elapsed 0 V=time*1e9\n"

    # The window is high around even edges and low around odd ones, so the pad carries each
    # sampler's own level at its edge.
    text += (f"Bwindow window 0 V=0.5+0.5*tanh(8*cos({2 * np.pi / CLOCK_PERIOD:.9g}*(time-{edge(0):.6e})))\n")

    # Register bits move over REGISTER_EDGE. When all twelve trim bits moved over 10 ps at once,
    # the time step collapsed at tt and ss.
    text += "".join(control(name, level, LEVEL_EDGE if name.startswith("level") else REGISTER_EDGE)
                    for name, level in initial_controls(vdd, pad_level).items())

    # Both samplers and their latches start decided, since the balanced operating point is slow to find.
    text += "".join(f".ic v({node})={vdd} v({node}b)=0\n" for node in ("qe", "qo", "ae", "ao"))
    return text


# searches

SEARCH_LIMIT = 0.15
OVERLAP_LIMIT = 1e-3


class Search:
    """Bisection for the pad level, less vref, at which a sampler turns from 0 to 1.

    It starts from a guessed bracket. While every decision falls on one side, the bracket moves
    out by its own first width, up to SEARCH_LIMIT from zero, so a trip outside the guess is
    still found. It is done once it holds a 0 and a 1 no more than resolution apart.
    """

    def __init__(self, low, high, resolution):
        if not high > low or resolution <= 0:
            raise ValueError(f"bad search bracket {low!r} to {high!r} at {resolution!r}")
        self.low, self.high, self.width, self.resolution = low, high, high - low, resolution
        self.seen = {0: False, 1: False}

    def level(self):
        return 0.5 * (self.low + self.high)

    def record(self, level, decision):
        if decision:
            self.high, self.seen[1] = level, True
        else:
            self.low, self.seen[0] = level, True
        if self.high - self.low > self.resolution * (1 + 1e-9):
            return
        if not self.seen[0]:
            if self.low <= -SEARCH_LIMIT:
                raise ValueError(f"the trip lies below {-SEARCH_LIMIT * 1e3:.0f} mV from vref")
            self.low = max(self.high - self.width, -SEARCH_LIMIT)
        elif not self.seen[1]:
            if self.high >= SEARCH_LIMIT:
                raise ValueError(f"the trip lies above {SEARCH_LIMIT * 1e3:.0f} mV from vref")
            self.high = min(self.low + self.width, SEARCH_LIMIT)

    @property
    def done(self):
        return self.seen[0] and self.seen[1] and self.high - self.low <= self.resolution * (1 + 1e-9)


def bracket(levels, decisions, resolved, what):
    """Middle of the highest resolved level that decided 0 and the lowest that decided 1.

    The two may overlap by OVERLAP_LIMIT at most, the spread that older decisions leave.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    resolved = np.asarray(resolved, dtype=bool)
    if levels.size == 0 or levels.shape != decisions.shape or levels.shape != resolved.shape:
        raise ValueError(f"{what}: no tests, or tests of unequal length")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise ValueError(f"{what}: a level is not finite or a decision is not 0 or 1")
    shown = ", ".join(f"{1e3 * level:.2f} mV: {decision if counts else 'unresolved'}"
                      for level, decision, counts in zip(levels, decisions, resolved))
    zeros = levels[resolved & (decisions == 0)]
    ones = levels[resolved & (decisions == 1)]
    if zeros.size == 0 or ones.size == 0:
        raise ValueError(f"{what} did not settle on a trip ({shown})")
    if zeros.max() - ones.min() > OVERLAP_LIMIT:
        raise ValueError(f"{what} decided 0 up to {(zeros.max() - ones.min()) * 1e3:.2f} mV above a 1 ({shown})")
    return 0.5 * (zeros.max() + ones.min())


def worst(values):
    """The value of largest magnitude, with its key."""
    if not values:
        raise ValueError("no values to take the worst of")
    bad = [key for key, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"{bad[0]} is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


# phases of one seed's run

READ_AFTER = 92e-12
FORCE = 1e-3
FORCE_LIMIT = 64e-3
SEARCH_PERIODS = 40

# The pad-referred trim step rises as the preamplifier's tail current, and so its gain, falls.
# For the samplers of the 32 seeds at tt, ss and ff that took 4 codes or more, the step times
# the tail current lay between 0.63 and 1.66 times 200 uA mV, and on 28 samplers at tt and ss
# it was 136 to 248 uA mV with most near 190. The walk predicts with 200 uA mV and starts a
# code short, which took 1.4 steps on average there against 1.6 with 240 uA mV.
STEP_TIMES_TAIL = 200e-9
OUTPUT = {"even": "qe", "odd": "qo"}


def other(side):
    return "odd" if side == "even" else "even"


class Joint:
    """Both samplers search their trips at once, each on its own edges.

    With idle 0 the first period is a test too, which suits a phase whose first levels are
    already on the pad. That level is set before vref is read, so the bracket is moved to have
    it in the middle: a first split a few hundredths of a millivolt off the middle left the
    bracket just over the resolution after the bisection and cost a period.
    """

    def __init__(self, name, centres, half, resolution, idle=1):
        self.name = name
        self.idle = idle
        self.limit = SEARCH_PERIODS
        self.searches = {side: Search(centres[side] - half, centres[side] + half, resolution) for side in SIDES}

    def settings(self, side, period, vref):
        return {f"level_{side}": vref + self.searches[side].level()}

    def record(self, side, period, decision, level, history):
        search = self.searches[side]
        if decision is None or search.done:
            return None
        relative = level - history["vref"]
        if not any(search.seen.values()):
            shift = relative - search.level()
            search.low, search.high = search.low + shift, search.high + shift
        search.record(relative, decision)
        return {"state": None}

    @property
    def done(self):
        return all(search.done for search in self.searches.values())

    def result(self):
        return {side: search.level() for side, search in self.searches.items()}


class Paired:
    """Both samplers search their trips after a 0 and after a 1 of the other, all four at once.

    The even sampler's decision follows the odd one of the period before, and the odd sampler's
    follows the even one of its own period. A level is set before the other's decision that
    files it is known. Where the other's level lies outside its own search for the state it is
    in, that decision is foreseen and the level goes to the middle of that state's search;
    otherwise it is chosen to narrow both of the sampler's searches where it can. A test is
    filed under the other's decision as it was read.

    A sampler whose test is foreseen to fall under a state it has done, or that is done, gives
    way instead: its pad is held FORCE above or below both of its searches, so the other gets
    the state it still needs and then tests that state's search. Where each sampler has one
    state left and nothing is foreseen, both could miss for ever, so the odd one gives way. A
    forcing that failed doubles, as the sampler's trip has moved.

    The other's level in the UI before a test moves the trip, so a sampler that gives way stays
    within a few millivolts of its own trip, as it does while it tests. Held 8 mV off, as the
    residual search once held it, it lowered the band between the two trips by up to 1 mV.
    """

    def __init__(self, centres, half, resolution):
        self.name = "residual"
        self.idle = 1
        self.limit = SEARCH_PERIODS
        self.searches = {side: {state: Search(centres[side] - half, centres[side] + half, resolution)
                                for state in (0, 1)} for side in SIDES}
        self.force = FORCE
        self.forced = {}
        self.planned = {}
        self.decisions = {}

    def open_states(self, side):
        return [state for state in (0, 1) if not self.searches[side][state].done]

    def test_level(self, side, state=None):
        """The middle of the search for a state known ahead, else the level worth most."""
        if state is not None and state in self.open_states(side):
            return self.searches[side][state].level()
        return max(self.candidates(side), key=lambda level: self.narrowing(side, level))

    def candidates(self, side):
        """The middle of each open search and of their overlap."""
        searches = [self.searches[side][state] for state in self.open_states(side)]
        levels = [search.level() for search in searches]
        low, high = max(search.low for search in searches), min(search.high for search in searches)
        if len(searches) == 2 and low < high:
            levels.append(0.5 * (low + high))
        return levels

    def narrowing(self, side, level):
        """What a test at the level is worth, on average over the other's two decisions: the
        bits it gives each open search, with the trip taken as uniform within it, weighted by
        the bits that search still needs, so the search furthest from done goes first."""
        value = 0.0
        for state in self.open_states(side):
            search = self.searches[side][state]
            if search.low < level < search.high:
                share = (level - search.low) / (search.high - search.low)
                bits = -share * np.log2(share) - (1 - share) * np.log2(1 - share)
                value += bits * np.log2((search.high - search.low) / search.resolution)
        return value / 2

    def trip(self, side):
        return 0.5 * sum(search.level() for search in self.searches[side].values())

    def expected(self, side, period):
        """A sampler's decision of a period where its level and searches leave no doubt, else None."""
        if (side, period) in self.forced:
            return self.forced[side, period]
        state = self.decisions.get((other(side), period - 1 if side == "even" else period))
        if (side, period) not in self.planned or state is None:
            return None
        level, search = self.planned[side, period], self.searches[side][state]
        if level >= search.high:
            return 1
        if level <= search.low:
            return 0
        return None

    def settings(self, side, period, vref):
        own, needed = self.open_states(side), self.open_states(other(side))
        state = self.expected(other(side), period - 1 if side == "even" else period)
        waits = state is None and side == "odd" and len(own) == len(needed) == 1
        if own and (state is None or state in own) and not waits:
            self.planned[side, period] = self.test_level(side, state)
            return {f"level_{side}": vref + self.planned[side, period]}

        if not needed:
            return {f"level_{side}": vref + self.trip(side)}

        # The other's test that this decision files is the even one of the next period or the
        # odd one of this period.
        searches = self.searches[other(side)]
        state = max(needed, key=lambda state: searches[state].high - searches[state].low)
        self.forced[side, period] = state
        low = min(search.low for search in self.searches[side].values())
        high = max(search.high for search in self.searches[side].values())
        return {f"level_{side}": vref + (high + self.force if state else low - self.force)}

    def record(self, side, period, decision, level, history):
        self.decisions = history["decisions"]
        forced = self.forced.pop((side, period), None)
        if decision is None:
            return None
        if forced is not None and decision != forced:
            if self.force >= FORCE_LIMIT:
                raise ValueError(f"the {side} sampler did not follow {FORCE_LIMIT * 1e3:.0f} mV of forcing "
                                 "in the residual search")
            self.force = min(2 * self.force, FORCE_LIMIT)
        state = history["decisions"].get((other(side), period - 1 if side == "even" else period))
        if state is None or self.searches[side][state].done:
            return None
        search = self.searches[side][state]
        relative = level - history["vref"]
        if not search.low < relative < search.high:
            return None
        search.record(relative, decision)
        return {"phase": f"residual_{side}", "state": state}

    @property
    def done(self):
        return not any(self.open_states(side) for side in SIDES)

    def result(self):
        return {side: self.trip(side) for side in SIDES}


class Hold:
    """Periods with the pad at vref whose decisions are not used, while a trim reference settles."""

    def __init__(self, periods):
        self.name = "hold"
        self.limit = periods + 1
        self.left = {side: periods for side in SIDES}

    def settings(self, side, period, vref):
        return {f"level_{side}": vref}

    def record(self, side, period, decision, level, history):
        self.left[side] -= 1
        return None

    @property
    def done(self):
        return all(left <= 0 for left in self.left.values())


def first_hold(start, step_hold=None):
    """Periods that the walk holds its first code, jumped to from 0 as CAL is asserted.

    A jump of one code kicks the trim reference as a step does. Each further code adds about
    5 mV to the kick, which takes about a period more to fall below what a step leaves at its
    counted decisions (a few tenths of a millivolt at tt and ss).
    """
    step_hold = STEP_HOLD if step_hold is None else step_hold
    return min(FIRST_HOLD, step_hold + max(0, abs(start) - 1))


class Walk:
    """The trim search of the logic under CAL, one code at a time, each sampler on its own.

    The logic starts at -31 and steps up until a sampler's ones fraction falls on the other side
    of one half from where it was at -31, and that code is its trim. The ones fraction falls as
    the code rises, so the walk here starts WALK_MARGIN codes below the crossing that the
    untrimmed trip and the tail current predict and steps up while it lies above one half. Where
    it does not lie above one half at the start, the walk steps down until it does and then up
    again, so the trim is always found on a step up as the logic finds it. A sampler that finds
    no crossing within the trim range fails, as cal_fail would be set.

    Every code is held until the trim reference has settled from its step, and only the last
    COUNTED decisions count. The first code holds longer the further it lies from 0.
    """

    def __init__(self, starts, step_hold, counted, vdd):
        self.name = "cal"
        self.vdd = vdd
        self.code = dict(starts)
        self.step_hold, self.counted = step_hold, counted
        self.since = {side: 0 for side in SIDES}
        self.hold = {side: first_hold(starts[side], step_hold) for side in SIDES}
        self.limit = max(self.hold.values()) + 63 * step_hold
        self.counts = {side: [] for side in SIDES}
        self.direction = {side: None for side in SIDES}
        self.steps = {side: [] for side in SIDES}
        self.chosen = {}
        self.failed = {}
        self.changed = {side: True for side in SIDES}

    def start(self):
        settings = {"cal": self.vdd, "calb": 0.0}
        for side in SIDES:
            settings.update(trim_levels(side, self.code[side], self.vdd))
        return settings

    def settings(self, side, period, vref):
        settings = {f"level_{side}": 0.0}
        if self.changed[side]:
            settings.update(trim_levels(side, self.code[side], self.vdd))
            self.changed[side] = False
        return settings

    def record(self, side, period, decision, level, history):
        if side in self.chosen or side in self.failed:
            return None
        self.since[side] += 1
        if self.since[side] <= self.hold[side] - self.counted:
            return None
        self.counts[side].append(decision)
        if self.since[side] < self.hold[side]:
            return {"state": None, "code": self.code[side]}
        # An output still between levels at the read counts as half a one, since the
        # deserialiser would take it either way.
        ones = sum(0.5 if value is None else value for value in self.counts[side]) / len(self.counts[side])
        self.steps[side].append((self.code[side], ones))
        above = ones > 0.5
        self._next(side, above)
        return {"state": None, "code": self.steps[side][-1][0]}

    def _next(self, side, above):
        code = self.code[side]
        if self.direction[side] is None:
            self.direction[side] = 1 if above else -1
        if self.direction[side] > 0 and not above:
            self.chosen[side] = code
            return
        # A code's decision under CAL depends on the direction the trim reference was last
        # stepped, by a code at tt on some seeds, so the walk turns up once it is above.
        if self.direction[side] < 0 and above:
            self.direction[side] = 1
            self._move(side, code + 1)
            return
        if code + self.direction[side] not in range(-31, 32):
            self.failed[side] = (f"the {side} sampler's ones fraction under CAL stays "
                                 f"{'above' if above else 'at or below'} one half at trim {code}")
            return
        self._move(side, code + self.direction[side])

    def _move(self, side, code):
        self.code[side] = code
        self.changed[side] = True
        self.since[side] = 0
        self.hold[side] = self.step_hold
        self.counts[side] = []

    @property
    def done(self):
        return all(side in self.chosen or side in self.failed for side in SIDES)


# one seed

VECTORS = ("pad", "vref", "clk", "clkb", "qe", "qo", "even_p", "even_n", "odd_p", "odd_n", "vbp", "tail",
           "even_trim", "odd_trim", "cal")
WAVE_NAMES = ("v(pad)", "v(vref)", "v(clk)", "v(clkb)", "v(qe)", "v(qo)", "v(xeven.r_p)", "v(xeven.r_n)",
              "v(xodd.r_p)", "v(xodd.r_n)", "v(vbp)", "i(vdd_pre)", "v(xeven.trim_bias)", "v(xodd.trim_bias)",
              "v(cal)")
MARGINAL = (0.3, 0.7)
STEP = 3e-12
FINE_RESOLUTION = 0.5e-3

# An untrimmed trip beyond 16 mV, a sampler or two in 64, costs about six periods more as its
# search moves out. The residual trips of seeds 1 to 8 at tt and ss lay between -1 and 6.5 mV.
UNTRIMMED_HALF = 16e-3
RESIDUAL_CENTRE = 2e-3
RESIDUAL_HALF = 4e-3
WALK_MARGIN = 1
FIRST_HOLD = 10
STEP_HOLD = 4
COUNTED = 2


class Driver:
    """Runs phases period by period: at each sampler's read time it files the decision and sets the next level."""

    def __init__(self, session, vdd, pad_level, first_period):
        self.session, self.vdd = session, vdd
        self.period = first_period
        self.history = {"decisions": {}, "vref": None}
        self.rows = []
        self.set = initial_controls(vdd, pad_level)
        self.now = 0.0

    def run_to(self, moment, first=None):
        self.session.run_to(moment, first)
        self.now = moment

    def alter(self, settings):
        """Move the controls whose levels change, starting just after the current stop."""
        changed = {}
        for name, value in settings.items():
            if self.set[name] != value:
                changed.update(moves(name, self.set[name], value, self.now))
                self.set[name] = value
        if changed:
            self.session.alter(changed)

    def run(self, phase):
        """Run a phase to its end; its first idle periods, one unless it says, are not tested."""
        first = self.period
        idle = getattr(phase, "idle", 1)
        if hasattr(phase, "start"):
            self.alter(phase.start())
        while True:
            if self.period - first > phase.limit:
                raise ValueError(f"the {phase.name} phase did not finish within {phase.limit} periods")
            for side in SIDES:
                self.run_to(edge(self.period, side) + READ_AFTER)
                output, vref = self.session.read([f"v({OUTPUT[side]})", "v(vref)"])

                # Levels are set against vref as read at the run's first stop, where the pad has
                # sat at the guess since the start. Each reading carries a few tenths of a
                # millivolt of kickback, which kept a search from closing its bracket when levels
                # followed every reading, and vref reads up to 0.5 mV low just after CAL is released.
                if self.history["vref"] is None:
                    self.history["vref"] = vref
                vref = self.history["vref"]
                decision = None
                if not MARGINAL[0] * self.vdd < output < MARGINAL[1] * self.vdd:
                    decision = int(output > self.vdd / 2)
                self.history["decisions"][(side, self.period)] = decision
                level = self.set[f"level_{side}"]
                filed = phase.record(side, self.period, None if self.period - first < idle else decision, level,
                                     self.history)
                if filed is not None:
                    self.rows.append({"phase": phase.name, "side": side, "period": self.period,
                                      "decision": decision, "planned": level - vref, **filed})
                self.alter(phase.settings(side, self.period + 1, vref))
            self.period += 1
            if phase.done:
                return phase


def seed_deck(bench, seed, body, netlist_text, pad_level):
    """The offset deck of one seed: every instance with its own draws, sources at their start."""
    name = f"seed{seed}"
    stimulus_path = bench.folder / f"{name}.stimulus.spice"
    stimulus_path.write_text(sources(bench.vdd, blocks.VREF_CODE, pad_level))
    body = body.replace(".include stimulus.spice", f".include {stimulus_path.name}")
    return (f"* offset seed {seed} at {bench.corner}\n.include {bench.header}\n.include {bench.netlist}\n"
            f"{with_mismatch(body, netlist_text, seed)}")


def trim_step(tail):
    """The trim step at the pad predicted from the preamplifier's tail current."""
    if not np.isfinite(tail) or tail <= 0:
        raise ValueError(f"the preamplifier's tail current reads {tail!r} A")
    return STEP_TIMES_TAIL / tail


def walk_start(trip, step):
    """The code WALK_MARGIN below the first one predicted to lift the trip above zero."""
    predicted = int(np.floor(-trip / step)) + 1
    return int(np.clip(predicted - WALK_MARGIN, -31, 31))


def search_seed(driver, vdd):
    """Untrimmed trips, the walk under CAL and the residual trips, run on a driver; what the run filed."""
    driver.run_to(edge(driver.period, "even") - UI, first=f"tran 0.5p {400 * CLOCK_PERIOD:.4e} 0 {STEP:.4e}")

    # Untrimmed trips come from both samplers searching at once, each after whatever the other
    # decided, so one can sit up to half the band between its two trips (a millivolt or two)
    # from their mean, which the residual takes. The pad starts at the first level.
    zero = {side: 0.0 for side in SIDES}
    untrimmed = driver.run(Joint("untrimmed", zero, UNTRIMMED_HALF, FINE_RESOLUTION, idle=0)).result()

    # trim search under CAL
    tail = -driver.session.read(["i(vdd_pre)"])[0]
    starts = {side: walk_start(untrimmed[side], trim_step(tail)) for side in SIDES}
    walk = driver.run(Walk(starts, STEP_HOLD, COUNTED, vdd))
    result = {"walk": walk.steps, "chosen": dict(walk.chosen), "failed": dict(walk.failed), "starts": starts}

    # Release CAL with the pad at the residual search's first level. A sampler that failed goes
    # back to trim 0, as the logic leaves it, and its trim reference then needs as long as after
    # the largest first jump.
    centres = {side: untrimmed[side] if side in walk.failed else RESIDUAL_CENTRE for side in SIDES}
    residual = Paired(centres, RESIDUAL_HALF, FINE_RESOLUTION)
    settings = {"cal": 0.0, "calb": vdd}
    settings.update({f"level_{side}": driver.history["vref"] + residual.test_level(side) for side in SIDES})
    for side in walk.failed:
        settings.update(trim_levels(side, 0, vdd))
    driver.alter(settings)
    if walk.failed:
        driver.run(Hold(FIRST_HOLD))

    # residual trips from the pad at the trims the logic leaves
    driver.run(residual)
    result["rows"] = driver.rows
    result["stop"] = edge(driver.period, "even") - UI
    return result


def run_seed(bench, seed, body, netlist_text):
    """One seed's searches in its own ngspice session, with the waves written to seedN.txt."""
    vref_guess = bench.vref_step * blocks.VREF_CODE
    session = Session(seed_deck(bench, seed, body, netlist_text, vref_guess), bench.folder, f"seed{seed}")
    try:
        result = search_seed(Driver(session, bench.vdd, vref_guess, first_period=2), bench.vdd)
        result.update(seed=seed, stops=session.stops)
        session.close(WAVE_NAMES, f"seed{seed}.txt")
    except BaseException:
        session.kill()
        raise
    return result


# judging one seed's waves

LEVEL_SPAN = 10e-12
SETTLED_VOLTS = 1e-3
TRIM_DRIFT = 1e-3


def period_mean(time, volts, start):
    """Time average of a wave over the clock period from start."""
    inside = (time >= start) & (time <= start + CLOCK_PERIOD)
    if inside.sum() < 2:
        raise ValueError(f"too few samples in the period from {start:g} s")
    return float(np.trapezoid(volts[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def judge_seed(time, waves, run, vdd):
    """Trips, trims and bias of one seed from its waves and the tests its run filed.

    Each test's level is the pad less vref about the sampler's own clock edge, and its decision
    is read again from the waves, where it must agree with the one the search acted on. Only
    decisions that the sampler's latch resolved while its clock was high count.
    """
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError(f"the offset waves lack {', '.join(missing)}")
    stop = run["stop"]
    if time[-1] < stop - 1e-12:
        raise ValueError(f"the waves end at {time[-1]:g} s, before the run's last period at {stop:g} s")
    clocks = {side: blocks.crossings(time, waves[name], vdd / 2, rising=True) for side, name in (("even", "clk"),
                                                                                                  ("odd", "clkb"))}
    ends = {side: blocks.crossings(time, waves[name], vdd / 2, rising=False) for side, name in (("even", "clk"),
                                                                                                ("odd", "clkb"))}
    for side in SIDES:
        blocks.check_period(clocks[side][(clocks[side] > edge(1)) & (clocks[side] < stop)], f"{side} sampling clock")
    blocks.check_settled(time, waves["vbp"], edge(2), stop, SETTLED_VOLTS, "vbp")

    # every filed test again from the waves
    tests = {}
    for row in run["rows"]:
        side, period = row["side"], row["period"]
        nominal = edge(period, side)
        near = clocks[side][np.abs(clocks[side] - nominal) < UI / 2]
        if near.size != 1:
            raise ValueError(f"no single {side} clock edge near {nominal:g} s")
        moment = float(near[0])
        fall = ends[side][(ends[side] > moment) & (ends[side] < moment + CLOCK_PERIOD)]
        if fall.size != 1:
            raise ValueError(f"no single fall of the {side} clock after its edge at {moment:g} s")
        output = float(np.interp(nominal + READ_AFTER, time, waves[OUTPUT[side]]))
        decided = int(output > vdd / 2)
        if row["decision"] is not None and decided != row["decision"]:
            raise ValueError(f"the {side} decision of period {period} reads {decided} in the waves but "
                             f"{row['decision']} in the run")
        latched = frontend._resolved(time, waves[f"{side}_p"], waves[f"{side}_n"], moment, fall[0] + 5e-12, vdd)
        inside = (time >= moment - LEVEL_SPAN) & (time <= moment + LEVEL_SPAN)
        level = float(np.trapezoid(waves["pad"][inside] - waves["vref"][inside], time[inside])
                      / (time[inside][-1] - time[inside][0]))
        key = (row["phase"], side, row.get("state"))
        tests.setdefault(key, []).append((level, decided, latched is not None and latched == decided))

    def trip(phase, side, state):
        found = tests.get((phase, side, state))
        if not found:
            raise ValueError(f"no {phase} tests of the {side} sampler after a {state}")
        levels, decisions, resolved = zip(*found)
        return bracket(levels, decisions, resolved, f"the {phase} search of the {side} sampler")

    result = {"untrimmed": {side: trip("untrimmed", side, None) for side in SIDES}, "residual": {}, "band": {},
              "trim_drift": {}}
    for side in SIDES:
        after = [trip(f"residual_{side}", side, state) for state in (0, 1)]
        result["residual"][side] = 0.5 * (after[0] + after[1])
        result["band"][side] = after[1] - after[0]

    # trim references held while the residual was searched
    first = min(row["period"] for row in run["rows"] if row["phase"].startswith("residual"))
    last = max(row["period"] for row in run["rows"])
    for side in SIDES:
        means = [period_mean(time, waves[f"{side}_trim"], edge(period)) for period in range(first, last + 1)]
        half = len(means) // 2
        drift = float(np.mean(means[-half:]) - np.mean(means[:half]))
        if abs(drift) > TRIM_DRIFT:
            raise ValueError(f"the {side} trim reference moves {drift * 1e3:+.2f} mV between the halves of "
                             "the residual search, so the residual trips drift")
        result["trim_drift"][side] = drift

    # bias over the run
    settled = (time >= edge(2)) & (time <= stop)
    span = time[settled][-1] - time[settled][0]
    result["vbp"] = float(np.trapezoid(waves["vbp"][settled], time[settled]) / span)
    result["tail"] = float(-np.trapezoid(waves["tail"][settled], time[settled]) / span)
    return result


def seed_figures(bench, seed, body, netlist_text):
    """Run one seed and judge it: a dict of its figures, or of its failure."""
    run = run_seed(bench, seed, body, netlist_text)
    time, waves = bench.wave(f"seed{seed}.txt", len(VECTORS))
    judged = judge_seed(time, dict(zip(VECTORS, waves)), run, bench.vdd)
    return {**judged, "seed": seed, "walk": run["walk"], "chosen": run["chosen"], "failed": run["failed"],
            "starts": run["starts"], "periods": int(round((run["stop"] - edge(0)) / CLOCK_PERIOD))}


# clock receiver

CLOCK_PERIODS = 4
CLOCK_STEP = 3e-12
CLOCK_SLOPE = 4.1e-3 / 1e-12
STABLE = 0.5e-12


def pad_clock(bench, start=None):
    """A 1010 forwarded clock as a sine about the ladder's level at clock_vref code 24.

    At 8 GHz the unequalised line leaves the clock pad close to a sine, and its amplitude is set
    by the slope of the slow corner's clock pad at its crossing, 4.1 mV/ps. Given a start, the
    pad is held at its low level until then, and the sine rises from its middle at the start.
    """
    middle = bench.vref_step * blocks.CLOCK_VREF_CODE
    omega = 2 * np.pi / CLOCK_PERIOD
    amplitude = CLOCK_SLOPE / omega
    if start is None:
        return f"Bclock pad_src 0 V=({middle:.6g}+{amplitude:.6g}*sin({omega:.9g}*time))*(1+1/rscale)\n"
    swing = f"{middle:.6g}+{amplitude:.6g}*sin({omega:.9g}*(time-{start:.6e}))"
    return f"Bclock pad_src 0 V=(time<{start:.6e} ? {middle - amplitude:.6g} : {swing})*(1+1/rscale)\n"


def clock_sources(bench):
    """The pad clock, the ladder at clock_vref code 24 and the analysis of the receiver deck."""
    text = pad_clock(bench)
    text += stimulus.codes("cv", blocks.CLOCK_VREF_CODE, 6, bench.vdd)
    text += f".ic v(xreceiver.level_c)={bench.vdd}\n"
    return text + f".tran 0.5p {(CLOCK_PERIODS + 0.25) * CLOCK_PERIOD:.6e} 0 {CLOCK_STEP:.4e}\n"


class ClockNotReceived(ValueError):
    """The receiver output holds still while the clock pad swings."""


def duty_cycle_error(time, output, vdd):
    """High time of the receiver output less a UI, from its last two whole periods, which must agree."""
    rising = blocks.crossings(time, output, vdd / 2, rising=True)
    falling = blocks.crossings(time, output, vdd / 2, rising=False)
    late = time[-1] - 3 * CLOCK_PERIOD
    if not np.any(rising > late) or not np.any(falling > late):
        level = "high" if output[-1] > vdd / 2 else "low"
        raise ClockNotReceived(f"the clock receiver output holds {level} over the last three periods")
    rising = rising[rising < (falling[-1] if falling.size else -np.inf)]
    if rising.size < 3:
        raise ValueError(f"the clock receiver output rises {rising.size} times before its last fall, three are needed")
    blocks.check_period(rising[-3:], "clock receiver output")
    highs = [falling[falling > edge][0] - edge for edge in rising[-2:]]
    blocks.check_stable(highs[0], highs[1], "clock receiver high time", STABLE)
    return 0.5 * (highs[0] + highs[1]) - UI


def clock_figure(bench, seed, body, netlist_text):
    """Duty-cycle error of one seed's clock receiver, in seconds."""
    name = f"clock{seed}"
    (bench.folder / f"{name}.stimulus.spice").write_text(clock_sources(bench))
    body = body.replace(".include stimulus.spice", f".include {name}.stimulus.spice")
    body = body.replace("wrdata clock.txt", f"wrdata {name}.txt")
    deck = (f"* offset clock seed {seed} at {bench.corner}\n.include {bench.header}\n.include {bench.netlist}\n"
            f"{with_mismatch(body, netlist_text, seed)}")
    spice.run(deck, bench.folder, name)
    time, waves = bench.wave(f"{name}.txt", 5)
    return duty_cycle_error(time, waves[2], bench.vdd)


# the bench

CELLS = ["pad", "termination", "bias", "vref_dac", "preamp", "sampler", "dlatch", "clock_receiver", "clock_buffer"]
SEEDS = tuple(range(1, 33))
PARALLEL = int(os.environ.get("HAGLANE_OFFSET_JOBS", "2"))
SIGMA = re.compile(r"^\.param vt_sigma=(\S+)$", re.M)


def deck_body(name):
    """A deck of benches/ without its title line."""
    return (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]


def stated_sigma(body):
    found = SIGMA.findall(body)
    if len(found) != 1:
        raise ValueError(f"the deck sets vt_sigma {len(found)} times, not once")
    return spice_number(found[0])


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found[1]) * scales.get(found[2] or "", 1.0)


def one_seed(corner, folder, header, netlist, seed):
    """Figures of one seed in its own folder, or the reason it failed; runs in a worker process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = blocks.Bench(corner, Path(folder) / f"seed{seed:02d}", header, netlist)
    netlist_text = Path(netlist).read_text()
    try:
        figures = seed_figures(bench, seed, deck_body("offset"), netlist_text)
    except (ValueError, spice.SimulationError) as error:
        figures = {"seed": seed, "error": str(error)}

    # The clock receiver is judged on its own, so a clock that is not received leaves the offsets.
    try:
        figures["clock_dce"] = clock_figure(bench, seed, deck_body("offset_clock"), netlist_text)
    except ClockNotReceived as lost:
        figures["clock_lost"] = str(lost)
    except (ValueError, spice.SimulationError) as error:
        figures["clock_error"] = str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures


def seed_line(figures):
    """One seed's line in the log."""
    seed = figures["seed"]
    if "clock_dce" in figures:
        clock = f"clock dce {figures['clock_dce'] * 1e12:+.2f} ps"
    else:
        clock = f"clock: {figures.get('clock_lost') or figures.get('clock_error')}"
    if "error" in figures:
        return f"seed {seed}: failed: {figures['error']}; {clock}; {figures['cpu']:.1f} CPU s"
    mv = lambda values: " ".join(f"{side} {values[side] * 1e3:+.2f}" for side in SIDES)
    text = f"seed {seed}: untrimmed {mv(figures['untrimmed'])} mV"
    trims = " ".join(f"{side} {figures['chosen'][side]:+d}" if side in figures["chosen"] else f"{side} failed"
                     for side in SIDES)
    text += f"; trims {trims}; residual {mv(figures['residual'])} mV (band {mv(figures['band'])} mV)"
    if figures["failed"]:
        text += "; calibration failed: " + "; ".join(figures["failed"].values())
    return (text + f"; {clock}; vbp {figures['vbp'] * 1e3:.1f} mV; preamp tail {figures['tail'] * 1e6:.1f} uA; "
            f"{figures['periods']} periods; {figures['cpu']:.1f} CPU s")


def summary(results):
    """Bench figures over every seed; residual and untrimmed only if every seed ran to its end."""
    done = [figures for figures in results if "error" not in figures]
    figures = {"seeds": len(results), "seeds_failed": len(results) - len(done),
               "cal_failed_samplers": sum(len(item["failed"]) for item in done)}
    if not done:
        return figures
    if len(done) == len(results):
        untrimmed = {(item["seed"], side): item["untrimmed"][side] for item in done for side in SIDES}
        residual = {(item["seed"], side): item["residual"][side] for item in done for side in SIDES}
        figures["residual_mv"] = round(abs(worst(residual)[1]) * 1e3, 3)
        figures["untrimmed_mv"] = round(abs(worst(untrimmed)[1]) * 1e3, 3)
        chosen = [abs(item["chosen"][side]) for item in done for side in SIDES if side in item["chosen"]]
        if chosen:
            figures["trim_max"] = max(chosen)
        figures["residual_band_max_mv"] = round(max(item["band"][side] for item in done for side in SIDES) * 1e3, 3)
    received = {item["seed"]: item["clock_dce"] for item in results if "clock_dce" in item}
    figures["clock_not_received"] = sum(1 for item in results if "clock_lost" in item)
    figures["clock_failed"] = sum(1 for item in results if "clock_error" in item)
    if received:
        figures["clock_dce_ps"] = round(abs(worst(received)[1]) * 1e12, 3)
    figures["vbp_min_mv"] = round(min(item["vbp"] for item in done) * 1e3, 2)
    figures["vbp_max_mv"] = round(max(item["vbp"] for item in done) * 1e3, 2)
    figures["preamp_tail_min_ua"] = round(min(item["tail"] for item in done) * 1e6, 2)
    figures["preamp_tail_max_ua"] = round(max(item["tail"] for item in done) * 1e6, 2)
    return figures


def main():
    parser = argparse.ArgumentParser(description="haglane offset bench: fixed seeds of mismatch at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS), help="seeds to run, all 32 by default")
    args = parser.parse_args()
    if not args.dir:
        sys.exit("give --dir, or run under the sign-off")
    blocks.require_corner(args.corner)
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(spice.cells_text(CELLS))
    header = os.environ.get("SIGNOFF_HEADER")
    if header is None:
        header = folder / "header.spice"
        header.write_text(spice.header(args.corner))
    sigma = stated_sigma(deck_body("offset"))
    if stated_sigma(deck_body("offset_clock")) != sigma:
        sys.exit("the offset decks state different mismatch sigmas")
    blocks.progress(f"offset bench at {args.corner}: {len(args.seeds)} seeds, {sigma * 1e3:g} mV threshold sigma "
                    f"on every device, {PARALLEL} seeds at a time")

    results = []
    with ProcessPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(one_seed, args.corner, str(folder), str(header), str(netlist), seed) for seed in args.seeds]
        for job in jobs:
            figures = job.result()
            blocks.progress(seed_line(figures))
            results.append(figures)

    figures = summary(results)
    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")

    # A sampler beyond the trim range is a measured failure, which residual_mv carries. A seed or
    # clock deck that could not be judged leaves the bench without a result.
    failed = [f"seed {item['seed']} {side}" for item in results if "error" not in item for side in item["failed"]]
    if failed:
        blocks.progress(f"no trim crossing within the range for {', '.join(failed)}, so those samplers keep "
                        "trim 0 and their residual is their untrimmed offset")
    broken = [f"seed {item['seed']}" for item in results if "error" in item]
    clocks = [f"seed {item['seed']}" for item in results if "clock_error" in item]
    if broken or clocks:
        sys.exit("offset bench: " + "; ".join(([f"no offset result for {', '.join(broken)}"] if broken else [])
                                              + ([f"no clock result for {', '.join(clocks)}"] if clocks else [])))


if __name__ == "__main__":
    main()
