"""Model and lane benches: blocks at one corner, training on the model, contour, transistor lane"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from haglane import aggressors, blocks, frontend, lane, segments, stimulus
from haglane.blocks import progress
from haglane.model import parameters, pulse, sampling, stateye
from haglane.stimulus import CLOCK_PERIOD, UI

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.logic_bench import run_training  # noqa: E402

CELLS = ["dlatch", "mux2", "divider2", "driver", "pad", "termination", "bias", "vref_dac", "preamp", "sampler",
         "clock_receiver", "clock_buffer", "deskew_line", "retime", "duty_detector"]
PINS = 16
VICTIM = 8
SKEW_SEED = 7
LEGAL_SKEW = 20e-12


def model_skews():
    """Arrival offsets of the 16 pins: the victim on time, its neighbours as in the lane, the rest within 20 ps."""
    skews = np.random.default_rng(SKEW_SEED).uniform(-LEGAL_SKEW, LEGAL_SKEW, PINS)
    skews[VICTIM] = 0.0
    skews[VICTIM - 1], skews[VICTIM + 1] = lane.NEIGHBOUR_OFFSETS
    return skews


def nominal_trips(params):
    """Every sampler of the 17 pins at the untrimmed trip points measured on this netlist."""
    return np.tile([params.front_end.trip["even"], params.front_end.trip["odd"]], (PINS + 1, 1))


def train(folder, path, params):
    """Run the logic's whole training on the model in Icarus; returns the registers it left."""
    setup = {"parameters": str(path), "skews_s": model_skews().tolist(), "trips_v": nominal_trips(params).tolist(),
             "seed": 1}
    progress("training the logic on the model in Icarus")
    found = run_training(Path(folder) / "training", setup)
    trained = sum(pin["trained"] for pin in found["pins"][:PINS])
    progress(f"training done in {found['cycles']} TX cycles, {trained} of {PINS} pins trained")
    return found


def victim_codes(found, segment_count):
    pin = found["pins"][VICTIM]
    return {"deskew": pin["deskew"], "vref": pin["vref"], "trim_even": pin["trim_even"],
            "trim_odd": pin["trim_odd"], "clock_vref": found["clock_vref"], "segments": segment_count}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def closed_eye(lost):
    """Figures of a lane whose forwarded clock is not received at the pulse deck's clock_vref code.

    That code is clock_vref's reset value, and the training moves clock_vref only after its eye
    scan, which needs sampled data, so the training never samples a bit and the contour is closed.
    """
    progress(f"{lost}, so no bit is sampled and the eye is closed")
    print_figures({"clock_received": 0, "clock_pad_swing_mv": round(lost.swing * 1e3, 2),
                   "clock_pad_middle_mv": round(lost.middle * 1e3, 2), "clock_vref_mv": round(lost.clock_vref * 1e3, 2),
                   "contour_height_mv": 0.0, "contour_width_ui": 0.0})


def model_bench(bench, folder, product_neighbours=True):
    """Blocks, parameters, training and the contour at the victim's trained codes; None for a closed eye.

    The contour takes its neighbours' pulses from the product's driver, as every pin has one, and
    is printed with the lane's 50 ohm bench neighbours too. The lane bench skips the product's
    neighbours, whose deck costs about a CPU minute, and prints only the second.
    """
    details = {}
    try:
        record = blocks.measure(bench, details)
    except blocks.ClockLost as lost:
        print_figures(segments.figures(details["segments"]))
        closed_eye(lost)
        return None
    print_figures(segments.figures(details["segments"]))
    path = Path(folder) / "parameters.json"
    path.write_text(json.dumps(record))
    params = parameters.check(record)
    found = train(folder, path, params)
    codes = victim_codes(found, bench.segments)
    pin = found["pins"][VICTIM]
    figures = {"training_cycles": found["cycles"], "victim_trained": int(pin["trained"]),
               "victim_flagged": int(pin["flagged"]), "zero_skew_code": found["zero_skew"],
               "codes_per_ui": found["codes_per_ui"]}
    figures.update({f"victim_{name}": value for name, value in codes.items() if name != "segments"})
    print_figures(figures)

    # the 1e-16 contour at the trained codes, pad-referred
    trips = nominal_trips(params)[VICTIM]
    if product_neighbours:
        progress("neighbour pulses from the product's driver")
        driven, crosstalk = aggressors.driven(bench, record)
        print_figures(crosstalk)
        progress("statistical eye at the victim's trained codes")
        contour = stateye.contour_figures(parameters.check(driven), codes["deskew"], codes["vref"],
                                          codes["trim_even"], codes["trim_odd"], clock_vref=codes["clock_vref"],
                                          trips_v=trips)
        print(stateye.figure_lines(contour), end="", flush=True)

        # keep what the margin plot redraws
        (Path(folder) / "parameters_driven.json").write_text(json.dumps(driven))
        (Path(folder) / "contour.json").write_text(json.dumps({**contour, **codes}))

    # the same with the lane's bench neighbours, for comparison
    progress("statistical eye with the lane's bench neighbours")
    benched = stateye.contour_figures(params, codes["deskew"], codes["vref"], codes["trim_even"], codes["trim_odd"],
                                      clock_vref=codes["clock_vref"], trips_v=trips)
    print_figures({f"bench_neighbours_{name}": benched[name] for name in ("contour_height_mv", "contour_width_ui")})
    return params, found, codes, details


def percent_error(model, transistors):
    return 100 * abs(model - transistors) / abs(transistors)


def lane_bench(bench, folder, params, found, codes, details):
    """The whole transistor lane at the victim's trained codes, compared with the model."""

    # residual offset of the transistor samplers at the transferred trims
    progress("front end at the trained trims")
    trips = frontend.trip_points(bench, codes["trim_even"], codes["trim_odd"])
    residual = {side: trips[side] for side in ("even", "odd")}
    print_figures({f"residual_offset_{side}_mv": round(value * 1e3, 3) for side, value in residual.items()})

    # the lane
    stop = lane.run_lane(bench, codes, details["pulse"]["near_latency"])
    seconds = bench.cpu["lane_op"] + bench.cpu["lane"]
    result = lane.judge_lane(bench, codes, stop, details["pulse"]["peak_time"])
    simulated = (stop - stimulus.CLOCK_START) / UI
    figures = {f"{name}_period_ps": round(period * 1e12, 3) for name, period in result["periods"].items()}
    figures.update({f"fj_per_bit_{part}": round(value * 1e15, 2) for part, value in result["energy"].items()})
    figures.update({"bit_errors": result["errors"], "bits_compared": result["compared"],
                    "pad_eye_mv": round(result["eye"].height * 1e3, 2), "pad_eye_ui": round(result["eye"].width, 4),
                    "pj_per_bit": round(sum(result["energy"].values()) * 1e12, 4),
                    "lane_cpu_s": round(seconds, 1), "cpu_s_per_bit": round(seconds / simulated, 3)})

    # the model's noiseless pad eye for the lane's own sequences and arrivals
    victim = stimulus.pin_pattern(0, 127)
    neighbours = tuple(np.roll(stimulus.pin_pattern(pin, 127), -1) for pin in (-1, 1))
    model_eye = pulse.pad_eye(params, victim, neighbours, tuple(result["offsets"]))
    figures.update({"model_pad_eye_mv": round(model_eye.height * 1e3, 2), "model_pad_eye_ui": round(model_eye.width, 4),
                    "model_height_error_pct": round(percent_error(model_eye.height, result["eye"].height), 2),
                    "model_width_error_pct": round(percent_error(model_eye.width, result["eye"].width), 2),
                    "arrival_a_ps": round(result["offsets"][0] * 1e12, 2),
                    "arrival_b_ps": round(result["offsets"][1] * 1e12, 2)})

    # trained sampling position, transistors against the model
    for side in ("even", "odd"):
        model = float(sampling.instant(params, side, codes["deskew"], codes["clock_vref"]))
        transistors = result["clock_edges"][side] - params.front_end.pad_to_decision[side]
        miss = (transistors - model + CLOCK_PERIOD / 2) % CLOCK_PERIOD - CLOCK_PERIOD / 2
        figures[f"sampling_position_{side}_ps"] = round(miss * 1e12, 2)
    print_figures(figures)

    # keep what the plots need
    record = {"corner": bench.corner, "codes": codes, "eye_start": result["window"][0],
              "eye_stop": result["window"][1], "figures": figures}
    (Path(folder) / "lane.json").write_text(json.dumps(record, indent=1))


def main():
    parser = argparse.ArgumentParser(description="haglane model and lane benches")
    parser.add_argument("bench", choices=("model", "lane"))
    args, bench = blocks.command_bench(parser, CELLS, source_stepping=True)
    built = model_bench(bench, args.dir, product_neighbours=args.bench == "model")
    if args.bench == "lane" and built is not None:
        lane_bench(bench, args.dir, *built)
    blocks.print_cpu()
    if args.bench == "lane" and built is None:
        sys.exit("the forwarded clock is not received, so there is no transistor lane to compare")


if __name__ == "__main__":
    main()
