"""Cases of the logic bench and the checks of their results"""

import json
import os
from pathlib import Path
from typing import NamedTuple

import numpy as np

from haglane.model import parameters, sampling
from haglane.model.interface import PinArray
from haglane.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = Path(os.environ.get("HAGLANE_PARAMETERS", ROOT / "tests" / "cases"))
PINS = 16
LANES = PINS + 1
UI = 62.5e-12
LEGAL_SKEW = 20e-12
LATE_SKEW = 60e-12
SKEW_SEED = 7
TRIP_SPREAD = 20e-3
CYCLE_BUDGET = 200_000
CHECK_SAMPLES = 512
EVEN_ODD_LIMIT = 2e-12
CLOCK_VREF_RESET = 24
DETECTOR_ERROR = 1e-12
SPINE_ERROR = 25e-12
OFFSET_SEARCH = 0.2


class Case(NamedTuple):
    name: str
    corner: str
    skews: np.ndarray
    trips: np.ndarray
    clock_offset: float = 0.0
    detector_error: float = DETECTOR_ERROR
    cal_fail: tuple = ()
    flagged: tuple = ()
    data_check: bool = False
    even_odd_check: bool = False


def model_parameters(corner):
    """The committed block parameters of a corner."""
    return parameters.load(CASES_DIR / f"model_{corner}.json")


def legal_skews(seed=SKEW_SEED):
    """16 arrival offsets within the legal +-20 ps, from a fixed seed."""
    return np.random.default_rng(seed).uniform(-LEGAL_SKEW, LEGAL_SKEW, PINS)


def spread_trips(params, seed=SKEW_SEED):
    """Untrimmed trip points of every sampler, spread about the nominal well inside the trim range."""
    nominal = np.array([params.front_end.trip["even"], params.front_end.trip["odd"]])
    return nominal + np.random.default_rng(seed + 1).uniform(-TRIP_SPREAD, TRIP_SPREAD, (LANES, 2))


def beyond_range(params, trips, pin):
    """Trips with the even sampler of one pin half as far again beyond its trim range."""
    trips = trips.copy()
    step = abs(params.front_end.trim_step["even"])
    trips[pin, 0] = params.front_end.trip["even"] + 1.5 * sampling.TRIM_LIMIT * step
    return trips


def offset_for_spine_error(params, error_s, clock_vref=CLOCK_VREF_RESET):
    """The extra clock receiver offset that gives the spine this duty-cycle error at a clock_vref code."""
    def error(offset):
        return float(sampling.spine_duty_cycle_error(params, clock_vref, offset))

    # the error falls as the offset rises, like a higher clock_vref
    low, high = -OFFSET_SEARCH, OFFSET_SEARCH
    if not error(high) < error_s < error(low):
        raise ValueError(f"no offset within +-{OFFSET_SEARCH} V gives {error_s * 1e12:.1f} ps at code {clock_vref}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if error(middle) > error_s:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def code_worth(params, clock_vref, clock_offset_v):
    """The larger change of the spine's duty-cycle error over one clock_vref step either side of a code."""
    codes = np.clip([clock_vref - 1, clock_vref, clock_vref + 1], 0, 63)
    errors = sampling.spine_duty_cycle_error(params, codes, clock_offset_v)
    return float(np.abs(np.diff(errors)).max())


def spine_error(case, clock_vref):
    """The spine's duty-cycle error of a case at a clock_vref code, on its corner's parameters."""
    return float(sampling.spine_duty_cycle_error(model_parameters(case.corner), clock_vref, case.clock_offset))


def build(names=None):
    """The cases of the logic bench, in order; names narrows them."""
    found = []
    for corner in ("tt", "ss", "ff"):
        params = model_parameters(corner)
        trips = spread_trips(params)
        skews = legal_skews()
        found.append(Case(f"legal_skew_{corner}", corner, skews, trips, data_check=True))
        late = skews.copy()
        late[5] = LATE_SKEW
        found.append(Case(f"late_pin_{corner}", corner, late, trips, flagged=(5,)))
    params = model_parameters("ss")
    trips = spread_trips(params)
    found.append(Case("trim_beyond_range_ss", "ss", legal_skews(), beyond_range(params, trips, 3), cal_fail=(3,)))
    one_late = np.full(PINS, LEGAL_SKEW)
    one_late[10] = LATE_SKEW
    found.append(Case("early_majority_late_pin_ss", "ss", one_late, trips, flagged=(10,)))
    one_early = np.full(PINS, -LEGAL_SKEW)
    one_early[10] = LEGAL_SKEW
    found.append(Case("late_minority_ss", "ss", one_early, trips))
    found.append(Case("unskewed_ss", "ss", np.zeros(PINS), trips))
    found.append(Case("clock_receiver_offset_ss", "ss", np.zeros(PINS), trips, clock_offset=15e-3,
                      even_odd_check=True))
    found.append(Case("unskewed_tt", "tt", np.zeros(PINS), spread_trips(model_parameters("tt"))))

    # spine duty-cycle errors of +-25 ps at the reset clock_vref, from a receiver offset
    found.append(Case("spine_duty_high_ss", "ss", legal_skews(), trips,
                      clock_offset=offset_for_spine_error(params, SPINE_ERROR), even_odd_check=True))
    found.append(Case("spine_duty_low_ss", "ss", legal_skews(), trips,
                      clock_offset=offset_for_spine_error(params, -SPINE_ERROR), detector_error=-DETECTOR_ERROR,
                      even_odd_check=True))
    if names:
        found = [case for case in found if case.name in names]
    return found


def pin_model(case, noise=True):
    params = model_parameters(case.corner)
    extra = {} if noise else {"noise_v": 0.0, "jitter_s": 0.0}
    return PinArray(params, case.skews, trips_v=case.trips, clock_offset_v=case.clock_offset, seed=11,
                    detector_error_s=case.detector_error, **extra)


def latency(model, settings, pin, first_sample=4000):
    """The bit latency at which a pin's noiseless decisions at the given codes equal its PRBS, or None."""
    first_bit, last_bit = model.bits_needed(first_sample, CHECK_SAMPLES)
    indices = np.arange(first_bit, last_bit + 1)
    sequence = prbs7(127 + 11 * PINS)
    bits = np.array([sequence[(indices + 11 * k) % 127] for k in range(PINS)], dtype=np.int8)
    decisions = model.decide(settings, bits, first_sample, CHECK_SAMPLES, tx_bits_first=first_bit)[pin]
    sent = bits[pin] if pin < PINS else None
    if sent is None:
        raise ValueError("the reference pin sends no PRBS")
    for shift in range(indices.size - decisions.size + 1):
        if np.array_equal(decisions, sent[shift:shift + decisions.size]):
            return (first_bit + shift - 2 * first_sample) % 127
    return None


def trained_settings(found, clock_vref):
    pins = found["pins"]
    return {"deskew": np.array([pin["deskew"] for pin in pins]), "vref": np.array([pin["vref"] for pin in pins]),
            "trim_even": np.array([pin["trim_even"] for pin in pins]),
            "trim_odd": np.array([pin["trim_odd"] for pin in pins]), "cal": False, "clock_vref": clock_vref}


def even_odd_skew(params, case, settings, pin):
    """Odd less even sampling instant, less one UI, at a pin's trained codes."""
    deskew = int(settings["deskew"][pin])
    even = sampling.instant(params, "even", deskew, settings["clock_vref"], case.clock_offset)
    odd = sampling.instant(params, "odd", deskew, settings["clock_vref"], case.clock_offset)
    return float(odd - even - UI)


def held_clock_vref(found):
    """The clock_vref codes seen in steps 3 to 5, and the walk of step 1, from the recorded (step, code) changes."""
    changes = found.get("clock_vref_steps")
    if not changes:
        raise ValueError("the training recorded no clock_vref changes")
    held = sorted({code for step, code in changes if 3 <= step <= 5})
    walk = [code for step, code in changes if step == 1]
    return held, walk


def spine_check(case, found):
    """Failures of the clock_vref held through the deskew sweeps, judged on the spine's duty-cycle error."""
    params = model_parameters(case.corner)
    if not found.get("clock_vref_steps"):
        return ["the training recorded no clock_vref changes"]
    held, _ = held_clock_vref(found)
    if not held:
        return ["no clock_vref was held in steps 3 to 5"]
    failures = []
    if found.get("duty_limit"):
        failures.append("the duty-cycle walk stopped at a rail or its step bound")
    for code in held:
        error = spine_error(case, code)
        bound = code_worth(params, code, case.clock_offset) + abs(case.detector_error)
        if abs(error) > bound:
            failures.append(f"clock_vref {code} in steps 3 to 5 leaves {error * 1e12:+.2f} ps of spine duty-cycle "
                            f"error, over {bound * 1e12:.2f} ps")
    return failures


def judge(case, found):
    """Failures of one case as a list of messages; empty when it passed."""
    failures = []
    pins = found["pins"]
    if not found["done"] or found["sequence_error"]:
        failures.append(f"sequence ended with done={found['done']} error={found['sequence_error']}")
    if found["cycles"] > CYCLE_BUDGET:
        failures.append(f"training took {found['cycles']} TX cycles, over {CYCLE_BUDGET}")

    # calibration
    for index, pin in enumerate(pins):
        expected = index in case.cal_fail
        if pin["cal_fail"] != expected or pin["cal_done"] == expected:
            failures.append(f"pin {index}: cal_done={pin['cal_done']} cal_fail={pin['cal_fail']}, "
                            f"expected cal_fail={expected}")

    # training and flags of the data pins
    for index, pin in enumerate(pins[:PINS]):
        expected_flag = index in case.flagged or index in case.cal_fail
        if pin["flagged"] != expected_flag or pin["trained"] == expected_flag:
            failures.append(f"pin {index}: trained={pin['trained']} flagged={pin['flagged']}, "
                            f"expected flagged={expected_flag}")

    # no errors in the check window at the trained codes
    for index, pin in enumerate(pins[:PINS]):
        if pin["trained"] and (pin["errors_even"] or pin["errors_odd"]):
            failures.append(f"pin {index}: {pin['errors_even']} even and {pin['errors_odd']} odd errors "
                            f"in the check window")

    # trained codes inside the model's passing region, all on one UI
    model = pin_model(case, noise=False)
    settings = trained_settings(found, found["clock_vref"])
    latencies = {}
    for index, pin in enumerate(pins[:PINS]):
        if pin["trained"]:
            latencies[index] = latency(model, settings, index)
            if latencies[index] is None:
                failures.append(f"pin {index}: trained codes deskew {pin['deskew']} vref {pin['vref']} "
                                f"are outside the model's passing region")
    found_latencies = [value for value in latencies.values() if value is not None]
    if found_latencies:
        common = max(set(found_latencies), key=found_latencies.count)
        for index, value in latencies.items():
            if value is not None and value != common:
                failures.append(f"pin {index}: locked {value - common:+d} UI from the other pins")

    failures += spine_check(case, found)

    if case.even_odd_check:
        params = model_parameters(case.corner)
        trained = [index for index, pin in enumerate(pins[:PINS]) if pin["trained"]]
        before = dict(settings, clock_vref=params.sampling.clock_vref_code)
        after = np.median([even_odd_skew(params, case, settings, pin) for pin in trained])
        start = np.median([even_odd_skew(params, case, before, pin) for pin in trained])
        if abs(after) > EVEN_ODD_LIMIT or abs(after) >= abs(start):
            failures.append(f"even-odd skew {after * 1e12:.2f} ps after clock_vref training "
                            f"(was {start * 1e12:.2f} ps at code {params.sampling.clock_vref_code})")
    return failures


def record(case, found, failures, path):
    """Append one case's results to a JSON lines file."""
    entry = {"case": case.name, "corner": case.corner, "failures": failures, "cycles": found.get("cycles"),
             "clock_vref": found.get("clock_vref"), "zero_skew": found.get("zero_skew"),
             "clock_vref_steps": found.get("clock_vref_steps"), "duty_limit": found.get("duty_limit"),
             "codes_per_ui": found.get("codes_per_ui"),
             "pins": [{key: value for key, value in pin.items()} for pin in found.get("pins", [])],
             "trace": found.get("trace")}
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")
