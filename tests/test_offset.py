"""Offset bench: draws, searches, the walk under CAL and figures"""

import numpy as np
import pytest

from haglane import offset
from haglane.stimulus import CLOCK_PERIOD, UI

VDD = 0.7
VREF = 0.096

NETLIST = """* two cells
.subckt pair a b vdd vss
Na a b vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one
Nb b a vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ two
Rload a vdd 1k
.ends pair
.subckt pad pad vss
Cpad pad vss 150f
.ends pad
"""

DECK = """.param vt_sigma=11m
Xleft x y vdd 0 pair
Xright y x vdd 0 pair
Xpad pad 0 pad
"""


def device_values(text, cell):
    found = offset.subcircuits(text)[cell.lower()][1]
    return [float(line.split("vt_sigma*(")[1].split(")")[0]) for line in found.splitlines() if line[:1] == "N"]


# mismatch draws

def test_each_instance_gets_its_own_copy_with_a_value_on_every_device():
    print("checking the per-instance copies of one seed")
    text = offset.with_mismatch(DECK, NETLIST, 3)
    assert "Xleft x y vdd 0 pair__xleft" in text
    assert "Xpad pad 0 pad__xpad" in text
    left, right = device_values(text, "pair__xleft"), device_values(text, "pair__xright")
    assert len(left) == len(right) == 2
    assert left != right
    assert "agauss" not in text.split(".param")[0]


def test_one_seed_repeats_exactly_and_two_seeds_differ():
    print("checking that seeds repeat and differ")
    first, again, other = (offset.with_mismatch(DECK, NETLIST, seed) for seed in (5, 5, 6))
    assert first == again
    assert device_values(first, "pair__xleft") != device_values(other, "pair__xleft")
    assert device_values(first, "pair__xright") != device_values(other, "pair__xright")


def test_an_instance_keeps_its_draws_whatever_else_the_deck_holds():
    print("checking that draws follow the instance name alone")
    alone = offset.with_mismatch("Xleft x y vdd 0 pair\n", NETLIST, 9)
    together = offset.with_mismatch(DECK, NETLIST, 9)
    assert device_values(alone, "pair__xleft") == device_values(together, "pair__xleft")


def test_only_the_named_instances_are_drawn_and_each_must_be_there():
    print("checking draws on named instances alone")
    text = offset.with_mismatch(DECK + "Xspine a b vdd 0 spine_cell\n", NETLIST, 9, only=("Xleft",))
    assert device_values(text, "pair__xleft") == device_values(offset.with_mismatch(DECK, NETLIST, 9), "pair__xleft")
    assert "pair__xright" not in text and "Xright y x vdd 0 pair\n" in text
    assert "Xspine a b vdd 0 spine_cell" in text
    with pytest.raises(ValueError, match="no instance Xabsent"):
        offset.with_mismatch(DECK, NETLIST, 9, only=("Xleft", "Xabsent"))


def test_draws_have_unit_spread_over_many_instances():
    print("checking the spread of the draws")
    values = np.concatenate([offset.draws(seed, f"x{index}", 10) for seed in range(20) for index in range(20)])
    assert abs(np.std(values) - 1.0) < 0.05
    assert abs(np.mean(values)) < 0.05


def test_a_device_without_its_draw_or_a_nested_instance_fails():
    print("checking that a garbled cell fails")
    plain = NETLIST.replace("delvtrand={vt_sigma*agauss(0,1,1)} $ two", "$ two")
    with pytest.raises(ValueError, match="0 mismatch draws"):
        offset.with_mismatch(DECK, plain, 1)
    nested = NETLIST.replace("Rload a vdd 1k", "Xinner a vss pad")
    with pytest.raises(ValueError, match="only leaf cells"):
        offset.with_mismatch(DECK, nested, 1)
    with pytest.raises(ValueError, match="no subcircuit"):
        offset.with_mismatch("Xmissing a b nothing\n", NETLIST, 1)


def test_the_decks_state_11_mv():
    print("checking the stated sigma of both decks")
    for name in ("offset", "offset_clock"):
        assert offset.stated_sigma(offset.deck_body(name)) == pytest.approx(11e-3)
    assert offset.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(ValueError):
        offset.spice_number("eleven")
    with pytest.raises(ValueError, match="not once"):
        offset.stated_sigma(".param vt_sigma=11m\n.param vt_sigma=0\n")


# searches and picks

def comparator(trip):
    return lambda level: int(level > trip)


@pytest.mark.parametrize("trip", [-23.4e-3, 7.9e-3, 0.2e-3])
def test_a_search_finds_a_known_trip_on_either_side(trip):
    print(f"searching a trip of {trip * 1e3:.1f} mV")
    search = offset.Search(-64e-3, 64e-3, 0.5e-3)
    decide = comparator(trip)
    for _ in range(30):
        if search.done:
            break
        level = search.level()
        search.record(level, decide(level))
    assert search.done
    assert abs(search.level() - trip) <= 0.25e-3


def test_a_search_moves_out_to_a_trip_beyond_its_guess_and_fails_past_its_limit():
    print("searching trips outside the first bracket")
    search = offset.Search(-4e-3, 4e-3, 0.5e-3)
    decide = comparator(-19e-3)
    for _ in range(60):
        if search.done:
            break
        level = search.level()
        search.record(level, decide(level))
    assert abs(search.level() + 19e-3) <= 0.25e-3
    search = offset.Search(-64e-3, 64e-3, 0.5e-3)
    with pytest.raises(ValueError, match="above 150 mV"):
        for _ in range(60):
            level = search.level()
            search.record(level, comparator(0.3)(level))


def test_a_bracket_takes_the_middle_of_the_last_zero_and_first_one():
    print("checking the bracket on known tests")
    levels = [-4e-3, 2e-3, 1e-3, 1.5e-3, 0.5e-3]
    decisions = [0, 1, 1, 1, 0]
    assert offset.bracket(levels, decisions, [True] * 5, "test") == pytest.approx(0.75e-3)
    flipped = [1 - value for value in decisions]
    with pytest.raises(ValueError, match="above a 1"):
        offset.bracket(levels, flipped, [True] * 5, "test")


def test_a_bracket_leaves_out_unresolved_tests_and_fails_on_bad_input():
    print("checking the bracket on unresolved and garbled tests")
    levels = [-1e-3, 0.2e-3, 1e-3]
    assert offset.bracket(levels, [0, 1, 1], [True, False, True], "test") == pytest.approx(0.0)
    with pytest.raises(ValueError, match="did not settle"):
        offset.bracket(levels, [0, 0, 0], [True] * 3, "test")
    with pytest.raises(ValueError, match="did not settle"):
        offset.bracket(levels, [0, 1, 1], [True, False, False], "test")
    with pytest.raises(ValueError, match="not finite"):
        offset.bracket([np.nan, 0.0, 1e-3], [0, 1, 1], [True] * 3, "test")
    with pytest.raises(ValueError, match="not 0 or 1"):
        offset.bracket(levels, [0, 2, 1], [True] * 3, "test")
    with pytest.raises(ValueError, match="no tests"):
        offset.bracket([], [], [], "test")


@pytest.mark.parametrize("values, key", [({"a": 3.0, "b": -7.0}, "b"), ({"a": -7.0, "b": 3.0}, "a"),
                                         ({"a": 2.0, "b": 5.0}, "b"), ({"a": 5.0, "b": 2.0}, "a")])
def test_the_worst_is_the_largest_magnitude_in_either_order(values, key):
    assert offset.worst(values) == (key, values[key])


def test_the_worst_of_nothing_or_of_a_nan_fails():
    with pytest.raises(ValueError, match="no values"):
        offset.worst({})
    with pytest.raises(ValueError, match="not finite"):
        offset.worst({"a": 1.0, "b": float("nan")})


def test_trims_are_sign_and_magnitude():
    print("checking the trim bit encoding")
    bits = offset.trim_levels("odd", -5, VDD)
    assert [bits[f"to{bit}"] for bit in range(6)] == [VDD, 0, VDD, 0, 0, VDD]
    bits = offset.trim_levels("even", 31, VDD)
    assert [bits[f"te{bit}"] for bit in range(6)] == [VDD] * 5 + [0]
    with pytest.raises(ValueError):
        offset.trim_levels("even", 32, VDD)


def test_the_walk_starts_a_code_below_the_predicted_crossing():
    assert offset.walk_start(-10e-3, 2.5e-3) == 4
    assert offset.walk_start(10e-3, 2.5e-3) == -4
    assert offset.walk_start(-10e-3, 5e-3) == 2
    assert offset.walk_start(-200e-3, 2.5e-3) == 31
    assert offset.walk_start(200e-3, 2.5e-3) == -31


def test_the_predicted_trim_step_falls_as_the_tail_current_rises():
    assert offset.trim_step(100e-6) == pytest.approx(2e-3)
    assert offset.trim_step(25e-6) == pytest.approx(8e-3)
    for tail in (0.0, -50e-6, float("nan")):
        with pytest.raises(ValueError, match="tail current"):
            offset.trim_step(tail)


# the whole search on a plant

class Plant:
    """Both samplers as comparators with a trim, a band set by the other's last decision, and CAL.

    It answers the driver as the ngspice session does: it runs to a moment, deciding at every
    sampling edge on the controls as they stand, reads outputs and takes control moves.
    """

    def __init__(self, trips, step, band=0.0, cal_error=0.0, tail=None):
        self.trips, self.step, self.band, self.cal_error = trips, step, band, cal_error
        self.tail = offset.STEP_TIMES_TAIL / step if tail is None else tail
        self.now = 0.0
        self.moves = {name: [(0.0, level, level)] for name, level in offset.initial_controls(VDD, VREF).items()}
        self.last = {"even": 0, "odd": 0}
        self.stops = 0
        self.period = 0

    def value(self, name, moment):
        at, old, new = [move for move in self.moves[name] if move[0] <= moment][-1]
        length = offset.LEVEL_EDGE if name.startswith("level") else offset.REGISTER_EDGE
        return new if moment >= at + length else old

    def code(self, side, moment):
        bits = [self.value(f"{offset.TRIM_PREFIX[side]}{bit}", moment) > VDD / 2 for bit in range(6)]
        magnitude = sum(1 << bit for bit in range(5) if bits[bit])
        return -magnitude if bits[5] else magnitude

    def run_to(self, moment, first=None):
        while True:
            for side in offset.SIDES:
                at = offset.edge(self.period, side)
                if at <= self.now:
                    continue
                if at > moment:
                    self.now = moment
                    return
                cal = self.value("cal", at) > VDD / 2
                level = self.cal_error if cal else self.value(f"level_{side}", at) - VREF
                trip = (self.trips[side] + self.step * self.code(side, at)
                        + self.band * (self.last[offset.other(side)] - 0.5))
                self.last[side] = int(level > trip)
            self.period += 1

    def read(self, names):
        table = {"v(qe)": VDD * self.last["even"], "v(qo)": VDD * self.last["odd"], "v(vref)": VREF,
                 "i(vdd_pre)": -self.tail}
        return [table[name] for name in names]

    def alter(self, settings):
        for name in {key[1:].rsplit("_", 1)[0] for key in settings}:
            moment = settings[f"v{name}_at"] * 1e-9
            self.moves[name].append((moment, settings[f"v{name}_from"], settings[f"v{name}_to"]))


def searched(plant):
    return offset.search_seed(offset.Driver(plant, VDD, VREF, first_period=2), VDD)


def logic_trim(trip, step, cal_error=0.0):
    """The logic's trim: from -31 up, the first code whose side differs from that at -31."""
    above = [cal_error > trip + step * code for code in range(-31, 32)]
    for index in range(1, 63):
        if above[index] != above[0]:
            return index - 31
    return None


@pytest.mark.parametrize("trips, step, cal_error", [({"even": -12.3e-3, "odd": 21.7e-3}, 2.1e-3, 0.0),
                                                    ({"even": 33.0e-3, "odd": -4.2e-3}, 2.9e-3, -6e-3)])
def test_the_walk_under_cal_lands_where_the_logic_would(trips, step, cal_error):
    print(f"walking trips {trips} at {step * 1e3:.1f} mV a code")
    result = searched(Plant(trips, step, cal_error=cal_error))
    assert not result["failed"]
    for side in offset.SIDES:
        assert result["chosen"][side] == logic_trim(trips[side], step, cal_error)
        codes = [code for code, _ in result["walk"][side]]
        assert np.all(np.abs(np.diff(codes)) == 1)
        print(f"{side}: walked {codes}, chose {result['chosen'][side]}")


@pytest.mark.parametrize("scale", [0.3, 3.0])
def test_a_walk_that_starts_far_from_the_crossing_still_lands_where_the_logic_would(scale):
    trips, step = {"even": -21.0e-3, "odd": 17.3e-3}, 2.2e-3
    print(f"walking with a tail current {scale:g} times the one that predicts the step")
    result = searched(Plant(trips, step, tail=scale * offset.STEP_TIMES_TAIL / step))
    for side in offset.SIDES:
        assert result["chosen"][side] == logic_trim(trips[side], step)
        codes = [code for code, _ in result["walk"][side]]
        assert np.all(np.abs(np.diff(codes)) == 1)
        assert codes[-2:] == [result["chosen"][side] - 1, result["chosen"][side]]
        print(f"{side}: started at {result['starts'][side]}, walked {codes}")


def test_a_seed_beyond_the_trim_range_fails_naming_the_sampler_and_keeps_trim_0():
    print("walking a trip beyond the trim range")
    result = searched(Plant({"even": -90e-3, "odd": 3e-3}, 2.5e-3))
    assert "even" in result["failed"] and "trim 31" in result["failed"]["even"]
    assert result["chosen"]["odd"] == logic_trim(3e-3, 2.5e-3)
    tests = [row for row in result["rows"] if row["phase"] == "residual_even"]
    found = offset.bracket([row["planned"] for row in tests], [row["decision"] for row in tests],
                           [True] * len(tests), "even residual")
    assert abs(found + 90e-3) <= offset.FINE_RESOLUTION / 2


def test_the_residual_search_files_each_test_under_the_other_samplers_decision():
    print("searching residual trips with a band between the states")
    trips, step, band = {"even": -7.3e-3, "odd": 12.2e-3}, 2.5e-3, 2e-3
    result = searched(Plant(trips, step, band=band))
    for side in offset.SIDES:
        rows = [row for row in result["rows"] if row["phase"] == f"residual_{side}"]
        assert {row["state"] for row in rows} == {0, 1}
        residual = trips[side] + step * result["chosen"][side]
        for state in (0, 1):
            tests = [row for row in rows if row["state"] == state]
            found = offset.bracket([row["planned"] for row in tests], [row["decision"] for row in tests],
                                   [True] * len(tests), f"{side} after a {state}")
            assert abs(found - (residual + band * (state - 0.5))) <= offset.FINE_RESOLUTION / 2
        assert -band / 2 <= residual < step + band / 2


@pytest.mark.parametrize("trips, band", [({"even": -8.2e-3, "odd": -7.7e-3}, 2.5e-3),
                                         ({"even": 4.1e-3, "odd": -13.6e-3}, 0.0),
                                         ({"even": -1.3e-3, "odd": 6.4e-3}, 1.2e-3)])
def test_the_residual_search_ends_with_every_trip_and_the_other_held_for_the_last(trips, band):
    print(f"checking the end of the residual search for trips {trips} and a band of {band * 1e3:.1f} mV")
    result = searched(Plant(trips, 1.4e-3, band=band))
    rows = [row for row in result["rows"] if row["phase"].startswith("residual")]
    first, last = min(row["period"] for row in rows), max(row["period"] for row in rows)
    assert last - first < 20
    for side in offset.SIDES:
        mine = [row for row in rows if row["side"] == side]
        assert {row["state"] for row in mine} == {0, 1}

    # Once a sampler is done, the other is given the state it needs. A test planned before the
    # other closed one of its searches may still be lost.
    ends = {side: max(row["period"] for row in rows if row["side"] == side) for side in offset.SIDES}
    done = min(ends, key=ends.get)
    tail = [row["period"] for row in rows if row["side"] == offset.other(done) and row["period"] > ends[done] + 1]
    assert len(tail) >= last - ends[done] - 2
    print(f"{len(rows)} tests in {last - first + 1} periods")


@pytest.mark.parametrize("cal_error, band", [(7e-3, 1e-3), (0.0, 6e-3)])
def test_a_residual_or_band_beyond_the_search_guess_is_still_found(cal_error, band):
    print(f"searching a residual with a CAL error of {cal_error * 1e3:.0f} mV and a band of {band * 1e3:.0f} mV")
    trips, step = {"even": -9.1e-3, "odd": 5.6e-3}, 2.3e-3
    result = searched(Plant(trips, step, band=band, cal_error=cal_error))
    for side in offset.SIDES:
        residual = trips[side] + step * result["chosen"][side]
        for state in (0, 1):
            tests = [row for row in result["rows"] if row["phase"] == f"residual_{side}" and row["state"] == state]
            found = offset.bracket([row["planned"] for row in tests], [row["decision"] for row in tests],
                                   [True] * len(tests), f"{side} after a {state}")
            assert abs(found - (residual + band * (state - 0.5))) <= offset.FINE_RESOLUTION / 2


def test_the_untrimmed_search_tests_from_the_first_period():
    result = searched(Plant({"even": 3.3e-3, "odd": -5.2e-3}, 2e-3))
    rows = [row for row in result["rows"] if row["phase"] == "untrimmed"]
    assert min(row["period"] for row in rows) == 2
    assert [row["planned"] for row in rows if row["period"] == 2] == [0.0, 0.0]


def test_a_done_sampler_is_held_just_beyond_its_searches_and_its_decision_is_foreseen():
    print("checking the levels of a sampler that gives way and the decisions foreseen")
    paired = offset.Paired({"even": 1e-3, "odd": 2e-3}, 4e-3, 0.5e-3)
    for state, (low, high) in ((0, (0.5e-3, 1.0e-3)), (1, (2.0e-3, 2.5e-3))):
        search = paired.searches["even"][state]
        search.low, search.high, search.seen = low, high, {0: True, 1: True}
    level = paired.settings("even", 7, VREF)["level_even"] - VREF
    wanted = paired.forced["even", 7]
    assert level == pytest.approx(2.5e-3 + offset.FORCE if wanted else 0.5e-3 - offset.FORCE)
    assert paired.expected("even", 7) == wanted

    # the odd sampler's level is foreseen where it lies outside its search for the state it is in
    paired.decisions = {("even", 8): 1}
    paired.planned["odd", 8] = 6.5e-3
    assert paired.expected("odd", 8) == 1
    paired.planned["odd", 8] = -2.5e-3
    assert paired.expected("odd", 8) == 0
    paired.planned["odd", 8] = 1.0e-3
    assert paired.expected("odd", 8) is None


def test_a_first_level_off_the_middle_costs_the_untrimmed_search_no_test():
    print("searching untrimmed trips with the pad 0.03 mV off vref at the start")
    plant = Plant({"even": 3.3e-3, "odd": -5.2e-3}, 2e-3)
    result = offset.search_seed(offset.Driver(plant, VDD, VREF + 0.03e-3, first_period=2), VDD)
    for side in offset.SIDES:
        rows = [row for row in result["rows"] if row["phase"] == "untrimmed" and row["side"] == side]
        assert len(rows) == 6
        found = offset.bracket([row["planned"] for row in rows], [row["decision"] for row in rows],
                               [True] * len(rows), f"{side} untrimmed")
        assert abs(found - plant.trips[side]) <= offset.FINE_RESOLUTION / 2


def test_the_first_code_holds_longer_the_further_it_lies_from_0():
    assert [offset.first_hold(start) for start in (0, 1, -1, 2, -3, 5, 7, -31)] == [4, 4, 4, 5, 6, 8, 10, 10]


# duty cycle

def square(high, period=CLOCK_PERIOD, count=7):
    time = np.arange(0, count * period, 0.25e-12)
    phase = np.mod(time, period)
    wave = VDD * (0.5 + 0.5 * np.tanh((phase - 10e-12) / 2e-12) * np.tanh((10e-12 + high - phase) / 2e-12))
    return time, wave


@pytest.mark.parametrize("high", [60e-12, 65e-12])
def test_the_duty_cycle_error_is_the_high_time_less_a_ui(high):
    time, wave = square(high)
    assert offset.duty_cycle_error(time, wave, VDD) == pytest.approx(high - UI, abs=0.05e-12)


def test_a_flat_or_unsteady_clock_output_fails():
    time, _ = square(60e-12)
    with pytest.raises(offset.ClockNotReceived, match="holds low"):
        offset.duty_cycle_error(time, np.zeros_like(time), VDD)
    early, first = square(60e-12, count=6)
    late, second = square(62e-12, count=1)
    time = np.concatenate([early, early[-1] + 0.25e-12 + late])
    with pytest.raises(ValueError, match="high time"):
        offset.duty_cycle_error(time, np.concatenate([first, second]), VDD)


# figures over seeds

def seed(number, untrimmed, residual=None, failed=None):
    return {"seed": number, "untrimmed": untrimmed, "residual": residual, "failed": failed or {},
            "chosen": {"even": 3, "odd": -2}, "band": {"even": 1e-3, "odd": 2e-3}, "clock_dce": -4e-12,
            "vbp": 0.3, "tail": 80e-6}


def test_a_failed_calibration_counts_and_its_residual_at_trim_0_is_the_worst():
    results = [seed(1, {"even": -20e-3, "odd": 5e-3}, {"even": 1e-3, "odd": -2e-3}),
               seed(2, {"even": -70e-3, "odd": 4e-3}, {"even": -69e-3, "odd": 1e-3}, failed={"even": "beyond"})]
    figures = offset.summary(results)
    assert figures["residual_mv"] == pytest.approx(69.0)
    assert figures["untrimmed_mv"] == pytest.approx(70.0)
    assert figures["cal_failed_samplers"] == 1


def test_a_seed_without_a_result_leaves_no_offset_figure():
    results = [seed(1, {"even": -20e-3, "odd": 5e-3}, {"even": 1e-3, "odd": -2e-3}), {"seed": 2, "error": "x"}]
    figures = offset.summary(results)
    assert "residual_mv" not in figures and "untrimmed_mv" not in figures
    assert figures["seeds_failed"] == 1


def test_the_residual_is_the_worst_magnitude_over_seeds_and_samplers():
    results = [seed(1, {"even": -20e-3, "odd": 5e-3}, {"even": 1e-3, "odd": -3.5e-3}),
               seed(2, {"even": 30e-3, "odd": 4e-3}, {"even": 2.5e-3, "odd": 0.5e-3})]
    figures = offset.summary(results)
    assert figures["residual_mv"] == pytest.approx(3.5)
    assert figures["untrimmed_mv"] == pytest.approx(30.0)
    assert figures["clock_dce_ps"] == pytest.approx(4.0)


def test_judging_waves_without_a_needed_vector_fails():
    run = {"stop": 1e-9, "rows": [], "failed": {}}
    with pytest.raises(ValueError, match="lack"):
        offset.judge_seed(np.linspace(0, 1e-9, 10), {"pad": np.zeros(10)}, run, VDD)
