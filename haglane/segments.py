"""Driver segment count from its output resistance"""

import argparse
import os
import re
from typing import NamedTuple

from haglane import spice
from haglane.blocks import Bench, progress

COUNTS = range(1, 9)

# The reference is fixed at the line's 50 ohm and takes no rscale, like the line and like the
# external resistor of a host's impedance calibration.
REFERENCE_OHMS = 50.0

# The count whose larger resistance, pull-up or pull-down, lies nearest the line's 50 ohm is taken.
# A wave returning to the near end reflects off whichever side is on, and using the larger keeps
# both sides within the limit. A count above 55 ohm is never taken. At 55 ohm the reflection is
# 4.8 % and 0.4 V into the 50 ohm termination leaves 190 mV at the far end, the level the driver
# is sized for. A tie goes to the count with more segments. When no count comes within 55 ohm
# every segment is enabled, as out of reset.
TARGET_OHMS = 50.0
LIMIT_OHMS = 55.0

MEASURE = """\
op
let up = (v(vddq_up) - v(pad_up)) / (-i(vq_up))
let down = v(pad_down) / (-i(vpull))
echo "segments.up_ohm_{count} = $&up"
echo "segments.down_ohm_{count} = $&down"
"""

# Each count is one enable fewer than the last, switched off with alter. The 1 Gohm shunts give
# every node a path to ground. Without them the operating points met a singular matrix at the gate
# nodes of disabled segments and took 8.2 CPU s at tt against 3.8 s, and the resistances they
# gave differ by less than 0.01 ohm.
DECK = """\
.param vt_sigma=0
.option rshunt=1e9

* Hold the rails and the segment enables
Vdd vdd 0 {vdd}
Vq_up vddq_up 0 {vddq}
Vq_down vddq_down 0 {vddq}
Vpull pull 0 {vddq}
""" + "".join(f"Ven{k} en{k} 0 {{vdd}}\n" for k in range(8)) + f"""
* Drive high into the reference to ground
Xup vdd 0 en0 en1 en2 en3 en4 en5 en6 en7 pad_up vddq_up vdd 0 driver
Xpad_up pad_up 0 pad
Rup_reference pad_up 0 {REFERENCE_OHMS:g}

* Drive low against the reference to vddq
Xdown 0 vdd en0 en1 en2 en3 en4 en5 en6 en7 pad_down vddq_down vdd 0 driver
Xpad_down pad_down 0 pad
Rdown_reference pad_down pull {REFERENCE_OHMS:g}

.control
""" + "".join((f"alter @ven{count}[dc] = 0\n" if count < COUNTS[-1] else "") + MEASURE.format(count=count)
              for count in reversed(COUNTS)) + """quit
.endc
"""

_NAME = re.compile(r"^segments\.(up|down)_ohm_(\d+)$")


class Resistance(NamedTuple):
    up: float
    down: float

    @property
    def larger(self):
        return max(self.up, self.down)


class Choice(NamedTuple):
    count: int
    resistance: Resistance
    table: dict


def read(log):
    """Each count's pull-up and pull-down resistance from the deck's log; a missing or bad value fails."""
    expected = [f"segments.{side}_ohm_{count}" for count in COUNTS for side in ("up", "down")]
    found = spice.values(log, expected)
    table = {count: Resistance(found[f"segments.up_ohm_{count}"], found[f"segments.down_ohm_{count}"])
             for count in COUNTS}
    extra = [name for name in found if _NAME.match(name) and name not in expected]
    if extra:
        raise spice.SimulationError(f"unexpected segment counts in the log: {', '.join(extra)}")
    check(table)
    return table


def check(table):
    """Every resistance positive and each added segment lowering both sides."""
    counts = sorted(table)
    if not counts:
        raise ValueError("no segment counts measured")
    for count in counts:
        if not all(0 < value < float("inf") for value in table[count]):
            raise ValueError(f"{count} segments measure {table[count]}, not a finite positive resistance")
    for fewer, more in zip(counts, counts[1:]):
        for side in ("up", "down"):
            if not getattr(table[more], side) < getattr(table[fewer], side):
                raise ValueError(f"the {side} resistance does not fall from {fewer} to {more} segments: "
                                 f"{getattr(table[fewer], side):.2f} then {getattr(table[more], side):.2f} ohm")


def choose(table):
    """The segment count the rule above takes from a table of count to Resistance."""
    check(table)
    allowed = [count for count in table if table[count].larger <= LIMIT_OHMS]
    if not allowed:
        return max(table)
    return min(allowed, key=lambda count: (abs(table[count].larger - TARGET_OHMS), -count))


def measure(bench):
    """Pull-up and pull-down resistance at every count on the bench's corner and netlist."""
    log = bench.simulate("segments", "segments", "", body=DECK)
    return read(log)


def calibrate(bench):
    """Measure the driver, pick the count and set it on the bench for the decks that follow."""
    table = measure(bench)
    for count in sorted(table):
        progress(f"{count} segments at {bench.corner}: pull-up {table[count].up:.2f} ohm, "
                 f"pull-down {table[count].down:.2f} ohm")
    count = choose(table)
    if table[count].larger > LIMIT_OHMS:
        progress(f"no count comes within {LIMIT_OHMS:g} ohm, so every segment is enabled")
    bench.segments = count
    progress(f"{count} segments chosen at {bench.corner}")
    return Choice(count, table[count], table)


def figures(choice):
    return {"segments": choice.count, "driver_up_ohm": round(choice.resistance.up, 2),
            "driver_down_ohm": round(choice.resistance.down, 2)}


def main():
    parser = argparse.ArgumentParser(description="haglane driver segment count at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args()
    bench = Bench(args.corner, args.dir, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                  source_stepping=True)
    choice = calibrate(bench)
    for name, value in figures(choice).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {bench.cpu['segments']:.1f}")


if __name__ == "__main__":
    main()
