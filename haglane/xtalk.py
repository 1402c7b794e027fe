"""Crosstalk bench"""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from haglane import blocks, segments as driver_segments, spice, stimulus
from haglane.blocks import progress
from haglane.measure import _array, _bits, _number, sampled_eye
from haglane.stimulus import CLOCK_PERIOD, UI

CELLS = ["dlatch", "mux2", "divider2", "driver", "pad", "termination", "bias", "vref_dac", "preamp", "sampler",
         "clock_receiver", "clock_buffer", "deskew_line", "retime"]
VREF_CODE = 24
NEIGHBOUR_PINS = {"a": -1, "b": 1}
PERIOD_BITS = 127

# deck timing
# Every bench clock runs from about CLOCK_LEAD, and bit 0 of every sequence is launched at
# FIRST_LAUNCH plus the transmitter's arrival offset. A launch is the bench clock edge at which
# the transmitter's last 2:1 stage selects the bit. The decks start from their operating point
# with bit 0 held, so FIRST_LAUNCH only has to let the clock of a transmitter OFFSET_LIMIT early
# start before its first launch.
CLOCK_LEAD = 40e-12
FIRST_LAUNCH = 150e-12

# Keep the 2 ps step cap. A 3 ps cap moves the victim's far pad by 1.6 mV and the eye loss by
# 0.6 mV. With a 20 ps cap, which leaves the step to ngspice's own control, the run stops at the
# first clock edge with its time step too small.
STEP = 2e-12
SAMPLE = 0.25e-12

# pattern decks
# Each transmitter sends its PRBS7 alone, after LEAD_BITS of the period's end, and the victim's far
# pad over one period is taken as the periodic response to that transmitter. The victim's step
# settles within 0.5 mV in 5 UI at ss, so 10 UI of lead leave the period in its steady state, which
# the TAIL_BITS sent after the period must confirm within PERIODIC_TOLERANCE. At ff the victim's
# pad repeats within 0.35 mV.
LEAD_BITS = 10
TAIL_BITS = 4
PERIODIC_TOLERANCE = 0.5e-3

# offset search
OFFSET_LIMIT = 40e-12
OFFSET_STEP = 2e-12
OFFSET_FINE_STEP = 0.5e-12
SEARCH_PHASES = 251
EYE_PHASES = 1025

# direct check
# Each worst bit is sent after LEAD_BITS of its own history and before one more bit, with every
# transmitter built in full. Superposition must predict each worst bit's level within
# SAMPLE_TOLERANCE, and the loss between them within LOSS_SHARE of itself or LOSS_FLOOR, whichever
# is larger. It leaves out how the transmitters act on each other through the line, which read
# 3 to 4 mV more loss than the direct runs at ss and tt, so the figure errs on the safe side.
SAMPLE_TOLERANCE = 3e-3
LOSS_SHARE = 0.1
LOSS_FLOOR = 3e-3


class Periodic(NamedTuple):
    """A transmitter's effect on the victim's far pad over one period of its pattern."""

    dt: float
    """Sample spacing (s)."""
    values: np.ndarray
    """Level (V) at k dt after the launch of the pattern's bit 0, for one whole period."""


class Eyes(NamedTuple):
    """Quiet and worst switching eyes of one corner."""

    quiet: object
    """SampledEye of the victim with both neighbours held low."""
    switching: object
    """SampledEye with the neighbours at the worst offsets."""
    offsets: tuple
    """Arrival offsets (a, b) of the worst case (s); positive is late."""
    loss: float
    """Quiet height less switching height (V)."""
    grid: np.ndarray
    """Offsets of the coarse search (s), the same on both axes."""
    grid_heights: np.ndarray
    """Switching height at [a, b] on the coarse grid (V)."""


# superposition

def checked(record, name, bits=PERIOD_BITS, ui=UI):
    """A Periodic record that spans exactly bits UIs with finite values, or ValueError."""
    if not isinstance(record, Periodic):
        raise ValueError(f"{name} must be a Periodic record, not {type(record).__name__}")
    dt = _number(record.dt, f"{name}.dt", positive=True)
    values = _array(record.values, f"{name}.values")
    if abs(values.size * dt - bits * ui) > 1e-3 * dt:
        raise ValueError(f"{name} spans {values.size * dt * 1e12:.2f} ps, not {bits} UI")
    return Periodic(dt, values)


def level(record, times):
    """A periodic record at any times."""
    period = record.dt * record.values.size
    return np.interp(np.asarray(times, dtype=float) % period, record.dt * np.arange(record.values.size),
                     record.values, period=period)


def samples(record, ui, phases, offset=0.0):
    """A record at phases[p] after the victim's launch of bit j, as [j, p], its own bits launched offset later."""
    count = int(round(record.dt * record.values.size / ui))
    return level(record, ui * np.arange(count)[:, None] + np.asarray(phases)[None, :] - offset)


def heights(values, bits):
    """Lowest one less highest zero at each phase of values[..., j, p]."""
    ones = _bits(bits, "bits") == 1
    if ones.all() or not ones.any():
        raise ValueError("the victim's sequence needs both ones and zeros")
    if values.shape[-2] != ones.size:
        raise ValueError(f"{values.shape[-2]} bits sampled for a sequence of {ones.size}")
    return values[..., ones, :].min(axis=-2) - values[..., ~ones, :].max(axis=-2)


def offset_grid(limit, step):
    """Offsets from -limit to +limit in whole steps."""
    count = int(round(limit / step))
    if count < 1 or abs(count * step - limit) > 1e-6 * step:
        raise ValueError(f"the offset limit {limit:g} s is not a whole number of {step:g} s steps")
    return step * np.arange(-count, count + 1)


def search(victim, neighbours, bits, ui, phases, offsets_a, offsets_b):
    """Switching eye height at [i, k] with neighbour a at offsets_a[i] and neighbour b at offsets_b[k]."""
    base = samples(victim, ui, phases)
    part_a = np.array([samples(neighbours[0], ui, phases, offset) for offset in offsets_a])
    part_b = np.array([samples(neighbours[1], ui, phases, offset) for offset in offsets_b])
    found = np.empty((len(offsets_a), len(offsets_b)))
    for row, part in enumerate(part_a):
        found[row] = heights(base + part + part_b, bits).max(axis=-1)
    return found


def eye_centre(victim, bits, ui):
    """Half a UI after the median time from a rising bit's launch to the victim crossing its middle level."""
    ones = _bits(bits, "bits") == 1
    values = victim.values
    period = victim.dt * values.size
    middle = 0.5 * (values.max() + values.min())
    above = values > middle
    rising = np.flatnonzero(above & ~np.roll(above, 1))
    if rising.size == 0:
        raise ValueError("the victim never crosses its middle level")
    before = rising - 1
    moments = victim.dt * (before + (middle - values[before]) / (values[rising] - values[before]))

    # each crossing after the latest rising launch, the previous period's included
    launches = ui * np.flatnonzero(ones & ~np.roll(ones, 1))
    launches = np.concatenate([launches - period, launches])
    lags = np.array([moment - launches[launches <= moment].max() for moment in moments])
    if lags.size != launches.size // 2 or np.ptp(lags) > ui / 2:
        raise ValueError("the victim's rising crossings do not follow its rising bits one for one")
    return float(np.median(lags)) + ui / 2


def worst_case(victim, neighbours, bits, ui=UI, limit=OFFSET_LIMIT, step=OFFSET_STEP, fine_step=OFFSET_FINE_STEP):
    """Quiet eye and the lowest switching eye over arrival offsets from -limit to +limit for each neighbour.

    Both offsets are searched together on a grid of step, and then on a grid of fine_step within
    one step of the worst pair.
    """
    bits = _bits(bits, "bits")
    victim = checked(victim, "victim", bits.size, ui)
    if len(neighbours) != 2:
        raise ValueError(f"give two neighbours, not {len(neighbours)}")
    neighbours = [checked(record, f"neighbour {name}", bits.size, ui) for name, record in zip("ab", neighbours)]
    centre = eye_centre(victim, bits, ui)
    phases = centre + ui * np.linspace(-1, 1, SEARCH_PHASES)
    grid = offset_grid(limit, step)
    coarse = search(victim, neighbours, bits, ui, phases, grid, grid)
    row, column = np.unravel_index(np.argmin(coarse), coarse.shape)

    # refine about the worst pair
    span = offset_grid(step, fine_step)
    offsets_a = np.unique(np.clip(grid[row] + span, -limit, limit))
    offsets_b = np.unique(np.clip(grid[column] + span, -limit, limit))
    fine = search(victim, neighbours, bits, ui, phases, offsets_a, offsets_b)
    row, column = np.unravel_index(np.argmin(fine), fine.shape)
    pair = (float(offsets_a[row]), float(offsets_b[column]))

    # both eyes on the fine phase grid
    phases = centre + ui * np.linspace(-1, 1, EYE_PHASES)
    quiet = sampled_eye(phases, samples(victim, ui, phases), bits)
    switching = sampled_eye(phases, switching_samples(victim, neighbours, ui, phases, pair), bits)
    return Eyes(quiet, switching, pair, quiet.height - switching.height, grid, coarse)


def switching_samples(victim, neighbours, ui, phases, pair):
    total = samples(victim, ui, phases)
    for record, offset in zip(neighbours, pair):
        total = total + samples(record, ui, phases, offset)
    return total


def worst_bits(values, bits):
    """(phase index, worst one, worst zero) at the phase where values[j, p] give the highest eye."""
    bits = _bits(bits, "bits")
    column = int(np.argmax(heights(values, bits)))
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    return column, int(ones[np.argmin(values[ones, column])]), int(zeros[np.argmax(values[zeros, column])])


# decks

def launch(bit, offset=0.0):
    return FIRST_LAUNCH + offset + bit * UI


def transmitter_sources(tag, bits, vdd, offset=0.0):
    """Bench clock and the last 2:1 stage's data for one transmitter sending bits from launch(0, offset).

    The stage selects its odd input while ck8 is high, so ck8 rises at odd launches. Each input
    changes half a UI before its bit is selected, and bits[0] holds from the start.
    """
    bits = _bits(bits, f"bits of {tag}")
    first_rise = launch(1, offset)
    start = first_rise - CLOCK_PERIOD * np.floor((first_rise - CLOCK_LEAD) / CLOCK_PERIOD)
    text = blocks.bench_clock(f"ck8_{tag}", start, vdd) + blocks.bench_clock(f"ck8b_{tag}", start, vdd, inverted=True)
    for name, first, levels in (("even", 0, bits[0::2]), ("odd", 1, bits[1::2])):
        moment = launch(first, offset) - UI / 2
        text += stimulus.smooth(f"{name}_{tag}", f"{name}_{tag}", [vdd * bit for bit in levels], moment, 2 * UI)
        text += stimulus.smooth(f"{name}b_{tag}", f"{name}b_{tag}", [vdd * (1 - bit) for bit in levels],
                                moment, 2 * UI)
    return text


def held_driver(netlist, segments=8):
    """Subcircuit xtalk_held (pad vddq vdd vss): the driver's output stage as built, held low.

    Every element on a channel path from pad is kept. Each kept device's gate is tied to the rail
    that its pre-driver holds it at with the pad low and the first segments enabled: vss for a
    pull-up, vdd for an enabled pull-down and vss for a disabled one.
    """
    found = re.search(r"^\.subckt driver (.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise ValueError("the netlist holds no subcircuit driver")
    ports = found.group(1).split()
    if not {"pad", "vddq", "vdd", "vss"} <= set(ports):
        raise ValueError("the driver has no pad, vddq, vdd and vss ports")
    lines = [line.split("$")[0].strip() for line in found.group(2).splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise ValueError("the driver continues a line, which held_driver does not read")
    params = [line for line in lines if line.lower().startswith(".param")]
    elements = [line.split() for line in lines if line[0] in "NnRrCc"]
    devices = [fields for fields in elements if fields[0][0] in "Nn"]
    supplies = {"vddq", "vdd", "vss", "0"}
    enables = {f"en{index}": index for index in range(8)}

    def ends(fields):
        return (fields[1], fields[3]) if fields[0][0] in "Nn" else (fields[1], fields[2])

    # nets joined to the pad through channels and passives
    group, grown = {"pad"}, True
    while grown:
        grown = False
        for fields in elements:
            if group & set(ends(fields)):
                new = set(ends(fields)) - group - supplies
                grown |= bool(new)
                group |= new
    kept = [fields for fields in elements if group & set(ends(fields))]

    # which rail each device's path reaches without crossing the pad
    def rail(start):
        seen, todo = {start}, [start]
        while todo:
            net = todo.pop()
            for fields in kept:
                if net in ends(fields):
                    for other in ends(fields):
                        if other in ("vddq", "vss", "0"):
                            return "up" if other == "vddq" else "down"
                        if other not in seen and other != "pad":
                            seen.add(other)
                            todo.append(other)
        return None

    # the enable found behind a gate through the pre-driver
    def enable(gate):
        nets, seen = {gate}, set()
        for _ in range(4):
            gates = {fields[2] for fields in devices if set(ends(fields)) & (nets - supplies)}
            hits = {enables[net] for net in gates if net in enables}
            if len(hits) == 1:
                return hits.pop()
            seen |= nets
            nets = gates - seen
        raise ValueError(f"no single segment enable drives {gate}")

    text, count = [], {"up": 0, "down": 0}
    for fields in kept:
        if fields[0][0] in "Nn":
            sides = {rail(net) if net not in supplies else ("up" if net == "vddq" else "down")
                     for net in ends(fields) if net != "pad"}
            if len(sides) != 1 or None in sides:
                raise ValueError(f"driver device {fields[0]} is neither a pull-up nor a pull-down")
            side = sides.pop()
            count[side] += 1
            on = side == "down" and enable(fields[2]) < segments
            fields = fields[:2] + ["vdd" if on else "vss"] + fields[3:]
        text.append(" ".join(fields))
    if not (count["up"] and count["down"]):
        raise ValueError(f"the driver's output stage has {count['up']} pull-ups and {count['down']} pull-downs")
    body = "\n".join(params + text)
    return f".subckt xtalk_held pad vddq vdd vss\n{body}\nXpad pad vss pad\n.ends xtalk_held\n"


def deck_body(title, instances, data, netlist, segments):
    """A deck of victim lines with their transmitters, writing each line's far pad to data.

    instances maps a line to its three transmitters, a, v and b, each a source tag or None for a
    transmitter held low.
    """
    # Go from the first Newton attempt straight to source stepping. In the check deck both gmin
    # methods failed after about 11000 iterations, and source stepping alone reaches the same
    # operating point in under 100.
    lines = [f"* {title}", ".param vt_sigma=0", ".option rshunt=1e9 klu", ".option gminsteps=0",
             ".include stimulus.spice", ".include benches/xtalk_link.sp", ".include channel/channel.sp",
             held_driver(netlist, segments),
             "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Xbias vbp vbn vdd 0 bias",
             "Xvref c0 c1 c2 c3 c4 c5 vref vdd 0 vref_dac", ""]
    for line, tags in instances.items():
        for side in "avb":
            pad = f"{line}_tpad_{side}"
            tag = tags[side]
            if tag is None:
                lines.append(f"X{line}_{side} {pad} vddq vdd 0 xtalk_held")
            else:
                ports = " ".join(f"{port}_{tag}" for port in ("odd", "oddb", "even", "evenb", "ck8", "ck8b"))
                lines.append(f"X{line}_{side} {ports} en0 en1 en2 en3 en4 en5 en6 en7 {pad} vddq vdd 0 xtalk_tx")
        lines.append(f"X{line} {line}_tpad_a {line}_tpad_v {line}_tpad_b {line}_rpad_v vref cal calb vbp vdd 0 "
                     "xtalk_line")
    vectors = " ".join(f"v({line}_rpad_v)" for line in instances)
    lines += [".control", "run", f"wrdata {data} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def patterns():
    """Victim and neighbour PRBS7, each neighbour's bit j + 1 launched with the victim's bit j."""
    victim = stimulus.pin_pattern(0, PERIOD_BITS)
    neighbours = {name: np.roll(stimulus.pin_pattern(pin, PERIOD_BITS), -1) for name, pin in NEIGHBOUR_PINS.items()}
    return {"v": victim, **neighbours}


def period_record(time, far, first, name):
    """One period of a far pad from launch(first), checked against the bits that repeat it after."""
    count = int(round(PERIOD_BITS * UI / SAMPLE))
    moments = launch(first) + SAMPLE * np.arange(count + int(round(TAIL_BITS * UI / SAMPLE)))
    if moments[-1] > time[-1]:
        raise ValueError(f"the pattern deck ends before {name}'s repeated bits")
    values = np.interp(moments, time, far)
    drift = np.abs(values[count:] - values[:moments.size - count]).max()
    if drift > PERIODIC_TOLERANCE:
        raise ValueError(f"{name}'s far pad repeats within {drift * 1e3:.2f} mV, not {PERIODIC_TOLERANCE * 1e3:g} mV")
    return Periodic(SAMPLE, values[:count])


# mirrored neighbours

SIDE = re.compile(r"(?<![a-z])([ab])(?![a-z])")


def mirrored(name):
    """A node or element name with sides a and b swapped (in_a, a1 and xrpad_a.x, not vbp or calb)."""
    return SIDE.sub(lambda found: "b" if found[1] == "a" else "a", name)


def subcircuits(text):
    """Subcircuits of a netlist by lower-case name, as (ports, default parameters, element lines)."""
    found, current = {}, None
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
            current = found.setdefault(fields[1], (ports, defaults, []))
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current[2].append(fields)
    return found


def flattened(circuits, name, nodes, path="", params=()):
    """Elements of subcircuit name with its ports on nodes, flattened down to subcircuits not in circuits.

    Each element is (kind, subcircuit, nodes, values, parameters) and names no element, so an
    element and its mirror image compare equal. R, C and K take their nodes or inductors in any
    order, and an L or a leaf subcircuit keeps its order.
    """
    ports, defaults, elements = circuits[name]
    if len(nodes) != len(ports):
        raise ValueError(f"subcircuit {name} takes {len(ports)} nodes, not {len(nodes)}")
    context = tuple(sorted({**defaults, **dict(params)}.items()))
    local = dict(zip(ports, nodes))

    def node(net):
        return net if net in ("0", "gnd") else local.get(net, path + net)

    found = []
    for fields in elements:
        kind = fields[0][0]
        if kind == "x":
            values = [field for field in fields[1:] if "=" not in field]
            assigned = tuple(tuple(field.split("=", 1)) for field in fields[1:] if "=" in field)
            child, wires = values[-1], tuple(node(net) for net in values[:-1])
            if child in circuits:
                found += flattened(circuits, child, wires, f"{path}{fields[0]}.", assigned)
            else:
                found.append(("x", child, wires, (), tuple(sorted(assigned))))
        elif kind in "rc":
            found.append((kind, "", tuple(sorted(map(node, fields[1:3]))), tuple(fields[3:]), context))
        elif kind == "l":
            found.append((kind, "", (path + fields[0], *map(node, fields[1:3])), tuple(fields[3:]), context))
        elif kind == "k":
            found.append((kind, "", tuple(sorted(path + field for field in fields[1:3])), tuple(fields[3:]), context))
        else:
            found.append((kind, "", tuple(map(node, fields[1:])), (), context))
    return found


def reflect(element):
    """An element of flattened with sides a and b swapped."""
    kind, child, nodes, values, context = element
    nodes = tuple(map(mirrored, nodes))
    return kind, child, tuple(sorted(nodes)) if kind in "rck" else nodes, values, context


def mirror_symmetric(text, name="xtalk_line"):
    """Whether subcircuit name, flattened, is its own mirror image with neighbours a and b swapped."""
    circuits = subcircuits(text)
    if name not in circuits:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    ports = circuits[name][0]
    elements = flattened(circuits, name, ports)
    return sorted(elements) == sorted(map(reflect, elements))


def rotation(sequence, target):
    """The k with np.roll(sequence, k) equal to target, or None."""
    for shift in range(len(sequence)):
        if np.array_equal(np.roll(sequence, shift), target):
            return shift
    return None


def run_patterns(bench, sent):
    """Periodic records of the victim alone and of each neighbour alone, the latter less the all-low level."""
    stop = LEAD_BITS + PERIOD_BITS + TAIL_BITS
    netlist = Path(bench.netlist).read_text()
    link = (spice.ROOT / "benches" / "xtalk_link.sp").read_text() + (spice.ROOT / "channel" / "channel.sp").read_text()

    # Take neighbour b from neighbour a when the line is its own mirror image and b's pattern is a
    # rotation of a's. Neighbour b's line then repeats neighbour a's a whole number of UIs later,
    # and the deck drops a third of its devices.
    shift = rotation(sent["a"], sent["b"]) if mirror_symmetric(link) else None
    lines = "vab" if shift is None else "va"
    extra, instances = "", {}
    for line in lines:
        sequence = np.concatenate([sent[line][-LEAD_BITS:], sent[line], sent[line][:TAIL_BITS]])
        extra += transmitter_sources(f"{line}_{line}", sequence, bench.vdd)
        instances[line] = {side: f"{line}_{line}" if side == line else None for side in "avb"}
    extra += blocks.static_codes(bench, {"c": VREF_CODE})
    extra += f".tran 0.5p {np.ceil(launch(stop) * 1e12) + 1:.0f}p 0 {STEP * 1e12:g}p\n"
    # Quiet transmitters are the driver's output stage held low, which keeps the deck within its
    # CPU budget. The direct check runs them in full.
    body = deck_body("xtalk patterns", instances, "patterns.txt", netlist, bench.segments)
    bench.simulate("xtalk", "patterns", extra, body=body)
    time, waves = bench.wave("patterns.txt", len(lines))

    records = {}
    for line, far in zip(lines, waves):
        record = period_record(time, far, LEAD_BITS, {"v": "the victim", "a": "neighbour a", "b": "neighbour b"}[line])
        if line != "v":
            record = Periodic(record.dt, record.values - far[0])
        records[line] = record
    if shift is not None:
        progress(f"neighbour b is neighbour a {shift} UI later, the line being its own mirror image")
        records["b"] = rotated(records["a"], shift)
    return records


def rotated(record, bits, ui=UI):
    """A periodic record delayed by a whole number of UIs."""
    count = ui / record.dt
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"a UI of {ui:g} s is not a whole number of {record.dt:g} s samples")
    return Periodic(record.dt, np.roll(record.values, bits * int(round(count))))


def segments(pattern, worst):
    """A repeating pattern's bits from LEAD_BITS before each worst bit to one after, end to end."""
    pattern = _bits(pattern, "pattern")
    return np.concatenate([pattern[np.arange(bit - LEAD_BITS, bit + 2) % pattern.size] for bit in worst])


def check_plan(eyes, records, sent, ui=UI):
    """Sequences, sample times and superposed levels of the direct check's two lines.

    Line s sends the histories of the switching eye's worst one and worst zero with the neighbours
    at the worst offsets. Line q sends those of the quiet eye's, with its neighbours built in full
    and sending zeros.
    """
    centre = eye_centre(records["v"], sent["v"], ui)
    phases = centre + ui * np.linspace(-1, 1, EYE_PHASES)
    neighbours = (records["a"], records["b"])
    plans = {}
    for line, values, pair in (("s", switching_samples(records["v"], neighbours, ui, phases, eyes.offsets),
                                eyes.offsets),
                               ("q", samples(records["v"], ui, phases), (0.0, 0.0))):
        column, one, zero = worst_bits(values, sent["v"])
        quiet = line == "q"
        length = 2 * (LEAD_BITS + 2)
        plans[line] = {
            "sent": {side: np.zeros(length, dtype=int) if quiet and side != "v" else segments(sent[side], (one, zero))
                     for side in "vab"},
            "offsets": {"v": 0.0, "a": pair[0], "b": pair[1]},
            "moments": ui * (LEAD_BITS + np.array([0, LEAD_BITS + 2])) + phases[column],
            "predicted": values[[one, zero], column]}
    return plans


def run_check(bench, plans):
    """Far pads of the check's lines at their sample times."""
    extra, instances = "", {}
    length = max(plan["sent"]["v"].size for plan in plans.values())
    for line, plan in plans.items():
        for side in "avb":
            extra += transmitter_sources(f"{line}_{side}", plan["sent"][side], bench.vdd, plan["offsets"][side])
        instances[line] = {side: f"{line}_{side}" for side in "avb"}
    extra += blocks.static_codes(bench, {"c": VREF_CODE})
    extra += f".tran 0.5p {np.ceil(launch(length + 1) * 1e12):.0f}p 0 {STEP * 1e12:g}p\n"
    body = deck_body("xtalk direct check", instances, "check.txt", Path(bench.netlist).read_text(), bench.segments)
    bench.simulate("xtalk", "check", extra, body=body)
    time, waves = bench.wave("check.txt", len(plans))
    return {line: np.interp(FIRST_LAUNCH + plan["moments"], time, far)
            for (line, plan), far in zip(plans.items(), waves)}


def judge_check(plans, measured, sample_tolerance=SAMPLE_TOLERANCE):
    """(direct loss, superposed loss, largest level error) at the worst bits; raises beyond either tolerance."""
    for line in ("s", "q"):
        if line not in plans or line not in measured:
            raise ValueError(f"the check has no line {line}")
        for source in (plans[line]["predicted"], measured[line]):
            if np.shape(source) != (2,) or not np.all(np.isfinite(source)):
                raise ValueError(f"line {line} needs a finite worst one and worst zero, not {source!r}")
    errors = np.concatenate([np.asarray(measured[line]) - plans[line]["predicted"] for line in ("s", "q")])
    worst = float(np.abs(errors).max())

    def loss(levels):
        return (levels["q"][0] - levels["q"][1]) - (levels["s"][0] - levels["s"][1])

    direct = float(loss(measured))
    superposed = float(loss({line: plan["predicted"] for line, plan in plans.items()}))
    if worst > sample_tolerance:
        raise ValueError(f"superposition misses the direct run by {worst * 1e3:.2f} mV at a worst bit, "
                         f"over {sample_tolerance * 1e3:g} mV")
    tolerance = max(LOSS_FLOOR, LOSS_SHARE * abs(superposed))
    if abs(direct - superposed) > tolerance:
        raise ValueError(f"the direct run loses {direct * 1e3:.2f} mV at the worst bits and superposition "
                         f"{superposed * 1e3:.2f} mV, more than {tolerance * 1e3:.2f} mV apart")
    return direct, superposed, worst


# the bench

def figures(eyes, records, check):
    direct, superposed, worst = check
    middle = eyes.grid.size // 2
    values = {"eye_loss_mv": eyes.loss * 1e3, "quiet_eye_mv": eyes.quiet.height * 1e3,
              "switching_eye_mv": eyes.switching.height * 1e3, "offset_a_ps": eyes.offsets[0] * 1e12,
              "offset_b_ps": eyes.offsets[1] * 1e12, "quiet_eye_ui": eyes.quiet.width / UI,
              "switching_eye_ui": eyes.switching.width / UI,
              "loss_both_on_time_mv": (eyes.quiet.height - eyes.grid_heights[middle, middle]) * 1e3}
    for name in "ab":
        values[f"crosstalk_{name}_peak_mv"] = np.abs(records[name].values).max() * 1e3
    values.update({"check_direct_loss_mv": direct * 1e3, "check_superposed_loss_mv": superposed * 1e3,
                   "check_worst_error_mv": worst * 1e3})
    return values


def run(bench):
    sent = patterns()
    progress(f"crosstalk at {bench.corner}: PRBS7 of the victim and of each neighbour, each alone")
    records = run_patterns(bench, sent)

    progress("superposed eyes over the neighbours' arrival offsets")
    eyes = worst_case(records["v"], (records["a"], records["b"]), sent["v"])
    progress(f"worst loss {eyes.loss * 1e3:.2f} mV with neighbour a at {eyes.offsets[0] * 1e12:+.1f} ps "
             f"and b at {eyes.offsets[1] * 1e12:+.1f} ps")

    progress("direct run of the worst bits with every transmitter built in full")
    plans = check_plan(eyes, records, sent)
    check = judge_check(plans, run_check(bench, plans))
    return figures(eyes, records, check)


def main():
    args, bench = blocks.command_bench(argparse.ArgumentParser(description="haglane crosstalk bench"), CELLS)
    try:
        # set the segment count the lane calibrates at this corner
        calibrating = blocks.Bench(bench.corner, bench.folder, bench.header, bench.netlist, source_stepping=True)
        bench.segments = driver_segments.calibrate(calibrating).count
        print(f"segments = {bench.segments}")
        values = run(bench)
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"crosstalk bench at {args.corner} failed: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    blocks.print_cpu()


if __name__ == "__main__":
    main()
