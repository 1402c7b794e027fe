"""Lane bench: block measurements, first-cut codes, then the transistor lane"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from haglane import frontend, measure, spice, stimulus
from haglane.eye import sequence_eye
from haglane.stimulus import CLOCK_PERIOD, UI, WORD_TIME

ROOT = spice.ROOT
CELLS = ["dlatch", "mux2", "divider2", "driver", "pad", "termination", "bias", "vref_dac", "preamp", "sampler",
         "clock_receiver", "clock_buffer", "deskew_line", "retime"]

# lane run
SETTLE_WORDS = 8
COMPARED_WORDS = 17
LATENCY_WORDS = 4
NEIGHBOUR_OFFSETS = (17e-12, -23e-12)
VREF_STEP = 4e-3
NOMINAL_VDD = 0.7
TRIM_PROBE = 3
PULSE_LEAD = 0.6e-9

# code sweep, one code held for HOLD clock periods while the clock runs
HOLD = 3
SWEEP_START = 3.4e-9


class Bench:
    """One corner's run: where the header, netlist and run folder are."""

    def __init__(self, corner, folder, header=None, netlist=None):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        settings = spice.corners()[corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", settings["vdd"]))
        self.vddq = float(os.environ.get("SIGNOFF_VDDQ", settings["params"]["vddq"]))
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", settings["params"]["rscale"]))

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

    def simulate(self, deck, name, extra):
        """Run benches/DECK.sp with generated sources in extra; return the log."""
        (self.folder / f"{name}.stimulus.spice").write_text(extra)
        body = (ROOT / "benches" / f"{deck}.sp").read_text().split("\n", 1)[1]
        body = body.replace(".include stimulus.spice", f".include {name}.stimulus.spice")
        text = f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n{body}"
        progress(f"running {name} at {self.corner}")
        return spice.run(text, self.folder, name)

    def wave(self, name):
        return measure.read_wrdata(self.folder / name)


def progress(text):
    print(f"# {text}", flush=True)


def static_sources(bench, codes, trims=True):
    """Register outputs of a lane: segments, CAL, reference, trims and clock reference."""
    vdd = bench.vdd
    text = stimulus.codes("en", 2 ** codes["segments"] - 1, 8, vdd)
    text += f"Vcal cal 0 0\nVcalb calb 0 {vdd}\n"
    text += stimulus.codes("vc", codes["vref"], 6, vdd)
    text += stimulus.codes("cv", codes["clock_vref"], 6, vdd)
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
    return text + f".tran 0.5p {stop * 1e12:.0f}p 0 1p uic\n"


# block measurements

def pulse_responses(bench, codes):
    """Victim and neighbour pulses at the victim's far pad, each alone, with the low level taken off."""
    words = 12
    victim = np.zeros(8 * words, dtype=int)
    pulse_bit = 8 * 5 + 3
    victim[pulse_bit] = 1
    quiet = np.zeros(words * 8 + 64, dtype=int)
    first_a = stimulus.CLOCK_START + 10 * WORD_TIME
    first_b = stimulus.CLOCK_START + 14 * WORD_TIME
    stop = first_b + 1.2e-9
    bits_a, bits_b = quiet.copy(), quiet.copy()
    bits_a[1] = 1
    bits_b[1] = 1
    extra = lane_sources(bench, victim, [("a", bits_a, first_a), ("b", bits_b, first_b)], stop)
    bench.simulate("lane_pulse", "pulse", extra + static_sources(bench, codes))
    time, (pad,) = bench.wave("pads.txt")

    # split the record at the launches
    launch = stimulus.CLOCK_START + 4 * WORD_TIME
    low = float(np.median(pad[(time > launch - WORD_TIME) & (time < launch)]))
    pieces = []
    lead = PULSE_LEAD
    for begin, end in ((launch, first_a - lead), (first_a - lead, first_b - lead), (first_b - lead, stop)):
        inside = (time >= begin) & (time <= end)
        pieces.append((time[inside], pad[inside] - low))
    peak = pieces[0][0][np.argmax(pieces[0][1])]
    return {"victim": pieces[0], "a": pieces[1], "b": pieces[2], "pulse_bit": pulse_bit, "peak": peak,
            "launch_a": first_a, "launch_b": first_b, "low": low}


def clock_sweep(bench, codes):
    """Sampling-clock edges against the far clock pad at every deskew code, stepped once per HOLD periods."""
    steps = 64
    stop = SWEEP_START + (steps + 1) * HOLD * CLOCK_PERIOD
    text = stimulus.clocks() + stimulus.forwarded_clock_inputs("fc", bench.vdd)
    text += stimulus.deskew_sweep(SWEEP_START, HOLD * CLOCK_PERIOD, bench.vdd)
    text += static_sources(bench, codes) + f".tran 0.5p {stop * 1e12:.0f}p 0 1p uic\n"
    bench.simulate("lane_clock", "clock", text)
    time, (pad, clk, clkb) = bench.wave("clock.txt")

    # pad edges at the clock reference, sampler clock edges at vdd / 2
    threshold = codes["clock_vref"] * bench.vref_step
    pad_rise = crossings(time, pad, threshold, rising=True)
    rise = crossings(time, clk, bench.vdd / 2, rising=True)
    fall = crossings(time, clkb, bench.vdd / 2, rising=True)
    delays_rise, delays_fall = [], []
    for code in range(steps):
        settled = SWEEP_START + (code + 1) * HOLD * CLOCK_PERIOD - CLOCK_PERIOD
        delays_rise.append(delay_after(pad_rise, rise, settled))
        delays_fall.append(delay_after(pad_rise, fall, settled))
    delays_rise = unwrap(delays_rise)
    delays_fall = unwrap(delays_fall)
    return {"pad_rise": pad_rise, "rise": np.array(delays_rise), "fall": np.array(delays_fall)}


def crossings(time, volts, level, rising):
    """Times where a waveform crosses a level in one direction, interpolated."""
    above = volts > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if index.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def delay_after(reference, edges, moment):
    """Delay of the first edge after moment from the latest reference edge before it, within one period."""
    later = edges[edges > moment]
    if later.size == 0:
        raise ValueError(f"no edge after {moment:g} s")
    earlier = reference[reference <= later[0]]
    if earlier.size == 0:
        raise ValueError(f"no reference edge before {later[0]:g} s")
    return float(later[0] - earlier[-1])


def unwrap(delays):
    """Whole clock periods added where a delay steps back by more than half a period."""
    result = [delays[0]]
    for value in delays[1:]:
        while value < result[-1] - CLOCK_PERIOD / 2:
            value += CLOCK_PERIOD
        result.append(value)
    return result


def front_end(bench, codes):
    """Pad-to-decision delay and pad-referred sampler offsets of the preamplifier and samplers."""
    text = frontend.stimulus_text(codes["vref"] * bench.vref_step, bench.vdd, TRIM_PROBE, bench.rscale)
    bench.simulate("lane_frontend", "frontend", text + static_sources(bench, codes, trims=False))
    time, (pad, vref, even, odd) = bench.wave("frontend.txt")
    return frontend.judge(time, pad, vref, even, odd, bench.vdd, TRIM_PROBE)


# codes from a first-cut eye

def first_cut_eye(pulses, codes, vref_step):
    """The PRBS7 eye at the victim's far pad with both neighbours, by superposing the pulses."""
    bits = stimulus.pin_pattern(0, 127)
    aggressor_bits = [stimulus.pin_pattern(-1, 127), stimulus.pin_pattern(1, 127)]
    launched = stimulus.CLOCK_START + stimulus.DATA_LEAD + pulses["pulse_bit"] * UI
    shifted = []
    for name, offset in zip(("a", "b"), NEIGHBOUR_OFFSETS):
        # place each neighbour's pulse on the victim's bit grid, offset as in the lane
        time, volts = pulses[name]
        shift = pulses[f"launch_{name}"] - launched - codes["pad_lag"] + UI
        shifted.append((time - shift + offset, volts))
    phases = np.linspace(pulses["peak"] - UI, pulses["peak"] + UI, 257)
    eye = sequence_eye(pulses["victim"], bits, UI, phases, aggressor_pulses=shifted, aggressor_bits=aggressor_bits)
    vref = int(round((eye.threshold + pulses["low"]) / vref_step))
    return eye, vref


def pick_deskew(clock, front, centre):
    """The deskew code whose even and odd samples fall nearest the eye centre, and its miss."""
    pad_edge = clock["pad_rise"][-1]
    misses = []
    for code in range(64):
        even = pad_edge + clock["rise"][code] - front["delay"]
        odd = pad_edge + clock["fall"][code] - front["delay"]
        misses.append((wrap(even - centre), wrap(odd - centre)))
    usable = range(4, 60)
    code = min(usable, key=lambda one: max(abs(misses[one][0]), abs(misses[one][1])))
    return code, misses[code]


def wrap(offset):
    """An offset folded into -UI/2 .. UI/2."""
    return (offset + UI / 2) % UI - UI / 2


def trim(offset, lsb):
    """The sign-and-magnitude trim that cancels a pad-referred offset."""
    if not np.isfinite(offset) or not np.isfinite(lsb) or abs(lsb) < 1e-4:
        raise ValueError(f"offset {offset!r} or trim step {lsb!r} is not usable")
    return int(np.clip(round(-offset / lsb), -31, 31))


# the whole lane

def run_lane(bench, codes):
    words = SETTLE_WORDS + COMPARED_WORDS + LATENCY_WORDS
    victim = stimulus.pin_pattern(0, 8 * words)
    neighbours = []
    for name, pin, offset in (("a", -1, NEIGHBOUR_OFFSETS[0]), ("b", 1, NEIGHBOUR_OFFSETS[1])):
        first_edge = stimulus.CLOCK_START + stimulus.DATA_LEAD + offset
        neighbours.append((name, stimulus.pin_pattern(pin, 8 * words + 64), first_edge + codes["pad_lag"]))
    stop = stimulus.CLOCK_START + (words + 1) * WORD_TIME
    extra = lane_sources(bench, victim, neighbours, stop) + static_sources(bench, codes)
    extra += stimulus.deskew_code(codes["deskew"], bench.vdd)
    bench.simulate("lane", "lane", extra)
    return stop


def judge_lane(bench, codes, stop):
    """Bits, pad eye and energy of the lane run."""
    time, (pad, clock_pad) = bench.wave("pads.txt")
    word_time, (*outputs, rclk) = bench.wave("words.txt")

    # retimed words, read mid-cycle after settling
    start = stimulus.CLOCK_START + SETTLE_WORDS * WORD_TIME
    edges = crossings(word_time, rclk, bench.vdd / 2, rising=True)
    moments = edges[(edges > start) & (edges < stop - WORD_TIME)][:COMPARED_WORDS] + WORD_TIME / 2
    if moments.size < COMPARED_WORDS:
        raise ValueError(f"only {moments.size} retime cycles after settling")
    received = measure.bits_from_words(word_time, outputs, moments, bench.vdd)
    sent = stimulus.pin_pattern(0, 254)
    errors, compared, shift = measure.compare(received, sent)

    # pad eye with neighbours switching, each UI judged by the bit sent in it
    first_centre = stimulus.CLOCK_START + stimulus.DATA_LEAD + codes["pad_lag"]
    first_bit = int(np.ceil((start - first_centre) / UI)) + 1
    window_start = first_centre + first_bit * UI - UI / 2
    window_stop = window_start + 127 * UI
    levels = stimulus.pin_pattern(0, first_bit + 127)[first_bit:]
    eye = measure.eye(time, pad, UI, window_start, window_stop, levels=levels)

    # energy from the separate supplies
    supply_time, (tx, vddq, rx, deskew, clock, clock_vddq) = bench.wave("supplies.txt")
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
            "window": (window_start, window_stop)}


def main():
    parser = argparse.ArgumentParser(description="haglane lane bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        sys.exit("give --dir, or run under the sign-off")
    bench = Bench(args.corner, args.dir, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))

    # register settings before training; clock_vref stays at the middle of the 190 mV clock swing
    codes = {"segments": 8, "vref": 24, "clock_vref": 24, "trim_even": 0, "trim_odd": 0, "deskew": 27}

    # measure the blocks, then pick the codes from a first-cut eye
    front = front_end(bench, codes)
    pulses = pulse_responses(bench, codes)
    codes["pad_lag"] = pulses["peak"] - (stimulus.CLOCK_START + stimulus.DATA_LEAD + pulses["pulse_bit"] * UI)
    first_eye, codes["vref"] = first_cut_eye(pulses, codes, bench.vref_step)
    clock = clock_sweep(bench, codes)
    codes["deskew"], misses = pick_deskew(clock, front, first_eye.phase % UI)
    codes["trim_even"] = trim(front["offset_even"], front["lsb_even"])
    codes["trim_odd"] = trim(front["offset_odd"], front["lsb_odd"])
    steps = np.diff(clock["rise"])

    print(f"pad_to_decision_ps = {front['delay'] * 1e12:.2f}")
    print(f"offset_even_mv = {front['offset_even'] * 1e3:.2f}")
    print(f"offset_odd_mv = {front['offset_odd'] * 1e3:.2f}")
    print(f"deskew_step_max_ps = {steps.max() * 1e12:.2f}")
    print(f"deskew_reversals = {int(np.count_nonzero(steps < 0))}")
    print(f"deskew_range_ps = {(clock['rise'][-1] - clock['rise'][0]) * 1e12:.1f}")
    print(f"first_cut_eye_mv = {first_eye.height * 1e3:.1f}")
    print(f"first_cut_eye_ui = {first_eye.width / UI:.3f}")
    print(f"deskew_code = {codes['deskew']}")
    print(f"vref_code = {codes['vref']}")
    print(f"trim_even = {codes['trim_even']}")
    print(f"trim_odd = {codes['trim_odd']}")
    print(f"sample_offset_even_ps = {misses[0] * 1e12:.2f}")
    print(f"sample_offset_odd_ps = {misses[1] * 1e12:.2f}")
    print(f"clock_vref_code = {codes['clock_vref']}")
    skew = (clock["fall"][codes["deskew"]] - clock["rise"][codes["deskew"]]) % CLOCK_PERIOD - UI
    print(f"even_odd_skew_ps = {skew * 1e12:.2f}")
    residual = [front[f"offset_{side}"] + codes[f"trim_{side}"] * front[f"lsb_{side}"] for side in ("even", "odd")]
    print(f"residual_offset_mv = {max(map(abs, residual)) * 1e3:.2f}")

    # the whole transistor lane with those codes
    stop = run_lane(bench, codes)
    result = judge_lane(bench, codes, stop)
    total = sum(result["energy"].values())
    for part, value in result["energy"].items():
        print(f"fj_per_bit_{part} = {value * 1e15:.1f}")
    print(f"bit_errors = {result['errors']}")
    print(f"bits_compared = {result['compared']}")
    print(f"pad_eye_mv = {result['eye'].height * 1e3:.1f}")
    print(f"pad_eye_ui = {result['eye'].width:.3f}")
    print(f"pj_per_bit = {total * 1e12:.4f}")

    # keep what the plots need
    record = {"corner": bench.corner, "codes": {key: float(value) for key, value in codes.items()},
              "delay_rise_ps": (clock["rise"] * 1e12).tolist(), "delay_fall_ps": (clock["fall"] * 1e12).tolist(),
              "eye_start": result["window"][0], "eye_stop": result["window"][1]}
    (bench.folder / "lane.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
