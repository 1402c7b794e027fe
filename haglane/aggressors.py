"""Neighbour pulses from the product's driver"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from haglane import blocks, spice, stimulus
from haglane.blocks import (EDGE, MAX_STEP, NEAR_LATENCY_LEAST, NEIGHBOUR_RECORD, PULSE_CLOCK_START, PULSE_RESET_TX,
                            DATA_ADVANCE, SAMPLE, SOURCE_OHMS, TAIL_SHARE, VREF_CODE, WORD_TIME, bench_clock,
                            crossing_near, launch, progress, settled_serializer, static_codes,
                            victim_landmarks)
from haglane.stimulus import UI

CELLS = ["dlatch", "mux2", "divider2", "driver", "pad", "termination", "bias", "vref_dac", "preamp"]

# The victim sends a lone one at bit 0 for its latency and low level, then neighbour a at
# A_BIT and b at B_BIT, each record starting 100 ps after the one before ends. The deck stops
# 1.1 ns after b's launch, about 100 ps after its record.
VICTIM_BIT = 0
A_BIT = 10
B_BIT = 18
TAIL_AFTER = 1.1e-9


def stop_time():
    return np.ceil((launch(B_BIT) + TAIL_AFTER) * 1e12) * 1e-12


def sources(bench):
    vdd = bench.vdd
    text = ""
    for suffix in ("", "_a", "_b"):
        text += bench_clock(f"ck8{suffix}", PULSE_CLOCK_START, vdd)
        text += bench_clock(f"ck8b{suffix}", PULSE_CLOCK_START, vdd, inverted=True)
    text += (f"Vrst_tx rst_tx_src 0 PWL(0 {vdd} {PULSE_RESET_TX * 1e12:g}p {vdd} {(PULSE_RESET_TX + EDGE) * 1e12:g}p 0)\n"
             f"Rrst_tx rst_tx_src rst_tx {SOURCE_OHMS}\n")
    for instance in ("xtx.xser", "xtxa.xser", "xtxb.xser"):
        text += settled_serializer(instance, 0, 0, vdd)

    # one lone one on each transmitter, after a word of zeros
    words = int(np.ceil(stop_time() / WORD_TIME)) + 1
    for prefix, bit in (("vd", VICTIM_BIT), ("va", A_BIT), ("vb", B_BIT)):
        bits = np.zeros(8 * words, dtype=int)
        bits[8 + bit] = 1
        for k, levels in enumerate(stimulus.word_levels(bits, words, vdd)):
            text += stimulus.pwl(f"{prefix}{k}", f"{prefix}{k}", levels, PULSE_CLOCK_START + DATA_ADVANCE - WORD_TIME,
                                 WORD_TIME)
    text += static_codes(bench, {"vc": VREF_CODE})
    return text + f".tran 0.5p {stop_time() * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p\n"


def records(time, near_v, near_a, near_b, far_v, start, length):
    """Neighbour records at the victim's far pad on the victim record's axis, with the low level taken off.

    A neighbour's nominal launch is its near-pad crossing less the victim's transmitter latency,
    as in the pulse deck, and each record is length samples from start after it.
    """
    for name, wave in (("time", time), ("victim near pad", near_v), ("neighbour a near pad", near_a),
                       ("neighbour b near pad", near_b), ("victim far pad", far_v)):
        if np.shape(wave) != np.shape(time) or not np.all(np.isfinite(wave)):
            raise ValueError(f"the {name} waveform is missing samples or holds values that are not finite")
    # victim latency, and the record start it implies
    _, low, height, latency, own_start = victim_landmarks(time, near_v, far_v, launch(VICTIM_BIT),
                                                          launch(A_BIT) + NEAR_LATENCY_LEAST)

    found = {}
    edge = int(round(UI / SAMPLE))
    taken = start + SAMPLE * np.arange(int(round(NEIGHBOUR_RECORD / SAMPLE)))
    for name, bit, near_x in (("a", A_BIT, near_a), ("b", B_BIT, near_b)):
        expected = launch(bit) + latency
        window = (time > expected - 100e-12) & (time < expected + 100e-12)
        crossing = crossing_near(time, near_x, 0.5 * float(np.max(near_x[window])), expected, 50e-12, rising=True)
        nominal = crossing - latency
        if nominal + taken[-1] > time[-1]:
            raise ValueError(f"neighbour {name}'s record runs past the end of the deck")
        record = np.interp(nominal + taken, time, far_v) - low
        for part, values in (("first", record[:edge]), ("last", record[-edge:])):
            if np.abs(values).max() > TAIL_SHARE * height:
                raise ValueError(f"neighbour {name}'s record reaches {np.abs(values).max() * 1e3:.3f} mV in its {part} "
                                 f"UI, above {TAIL_SHARE:.1%} of the peak")
        found[name] = np.concatenate([record, np.zeros(length - record.size)])
    return {"records": found, "low": low, "latency": latency, "start": own_start, "height": float(height)}


def measure(bench, start, length):
    bench.simulate("model_aggressors", "aggressors", sources(bench))
    time, waves = bench.wave("aggressors.txt", 4)
    if time[-1] < stop_time() - 1e-12:
        raise ValueError(f"aggressors.txt ends at {time[-1]:g} s, before {stop_time():g} s")
    return records(time, *waves, start, length)


def driven(bench, record):
    """The parameter record with each neighbour's pulse taken from the product's driver, and its figures."""
    pulse = record["pulse"]
    found = measure(bench, pulse["start_s"], len(pulse["victim_v"]))
    shift = (found["start"] - pulse["start_s"]) * 1e12
    if abs(shift) > 5:
        raise ValueError(f"the victim arrives {shift:+.0f} ps off the pulse deck's record start")
    changed = dict(pulse)
    figures = {}
    for name in "ab":
        values = found["records"][name]
        changed[f"neighbour_{name}_v"] = values.tolist()
        figures[f"driver_crosstalk_{name}_high_mv"] = round(float(values.max()) * 1e3, 3)
        figures[f"driver_crosstalk_{name}_low_mv"] = round(float(values.min()) * 1e3, 3)
    return dict(record, pulse=changed), figures


def main():
    parser = argparse.ArgumentParser(description="Replace a parameter file's neighbour pulses by the product driver's")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--parameters", required=True, help="parameter file from the model bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--segments", type=int, default=8, help="driver segments enabled, as the model bench chose")
    args = parser.parse_args()
    record = json.loads(Path(args.parameters).read_text())
    pulse = record["pulse"]
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist is None:
        netlist = Path(args.dir) / "cells.spice"
        netlist.write_text(spice.cells_text(CELLS))
    bench = blocks.Bench(args.corner, args.dir, None, netlist)
    bench.segments = args.segments
    found = measure(bench, pulse["start_s"], len(pulse["victim_v"]))
    progress(f"victim latency {found['latency'] * 1e12:.2f} ps, record start {found['start'] * 1e12:.1f} ps "
             f"(parameters {pulse['start_s'] * 1e12:.1f} ps), low {found['low'] * 1e3:.3f} mV "
             f"(parameters {pulse['low_v'] * 1e3:.3f} mV), peak {found['height'] * 1e3:.2f} mV")
    for name in "ab":
        old = np.asarray(pulse[f"neighbour_{name}_v"])
        new = found["records"][name]
        print(f"neighbour_{name}_bench_high_mv = {old.max() * 1e3:.3f}")
        print(f"neighbour_{name}_bench_low_mv = {old.min() * 1e3:.3f}")
        print(f"neighbour_{name}_driver_high_mv = {new.max() * 1e3:.3f}")
        print(f"neighbour_{name}_driver_low_mv = {new.min() * 1e3:.3f}")
        pulse[f"neighbour_{name}_v"] = new.tolist()
    Path(args.out).write_text(json.dumps(record))
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    main()
