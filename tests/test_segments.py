"""Driver segment count: resistance deck, log reading and the choice"""

import pytest

from haglane import bench as lane_bench
from haglane import blocks, segments, spice
from haglane.segments import Resistance


def table(up_ohms, down_ohms, counts=segments.COUNTS):
    """Segments in parallel: each count's resistance is one segment's divided by the count."""
    return {count: Resistance(up_ohms / count, down_ohms / count) for count in counts}


def log_of(found, skip=()):
    lines = ["Circuit: * segments at tt", "No. of Data Rows : 1"]
    for count, resistance in found.items():
        for side, value in zip(("up", "down"), resistance):
            name = f"segments.{side}_ohm_{count}"
            if name not in skip:
                lines.append(f"{name} = {value:g}")
    return "\n".join(lines) + "\n"


# the choice

@pytest.mark.parametrize("up, down", [(300, 360), (360, 300)])
def test_the_larger_side_nearest_50_ohm_is_taken_in_either_order(up, down):
    found = table(up, down)
    print(f"pull-up {up} and pull-down {down} ohm a segment: 8 give {found[8].larger:.1f}, "
          f"7 give {found[7].larger:.1f} ohm")
    assert segments.choose(found) == 7
    assert segments.choose(dict(reversed(list(found.items())))) == 7


@pytest.mark.parametrize("segment_ohms, count", [(400, 8), (200, 4), (100, 2)])
def test_the_count_scales_with_the_segment_resistance(segment_ohms, count):
    assert segments.choose(table(segment_ohms, segment_ohms)) == count


def test_a_nearer_count_above_the_limit_is_never_taken():
    found = {4: Resistance(70, 71), 5: Resistance(55.5, 54), 6: Resistance(43.5, 43), 7: Resistance(38, 37),
             8: Resistance(33, 32)}
    assert segments.choose(found) == 6
    found[5] = Resistance(segments.LIMIT_OHMS, 54)
    assert segments.choose(found) == 5


def test_a_tie_goes_to_more_segments():
    found = {5: Resistance(55, 50), 6: Resistance(44, 45), 7: Resistance(39, 40), 8: Resistance(34, 35)}
    assert segments.choose(found) == 6


def test_every_segment_when_no_count_comes_within_the_limit():
    assert segments.choose(table(480, 520)) == 8


@pytest.mark.parametrize("count, resistance", [(6, Resistance(61, 55)), (3, Resistance(100, 170)),
                                               (5, Resistance(float("nan"), 60)), (8, Resistance(-30, 30)),
                                               (8, Resistance(30, float("inf")))])
def test_a_table_that_is_not_falling_and_positive_fails(count, resistance):
    found = table(300, 330)
    found[count] = resistance
    with pytest.raises(ValueError):
        segments.choose(found)


def test_an_empty_table_fails():
    with pytest.raises(ValueError):
        segments.choose({})


# the log

def test_the_log_gives_every_count():
    found = segments.read(log_of(table(300, 360)))
    assert sorted(found) == list(segments.COUNTS)
    assert found[5].up == pytest.approx(60) and found[5].down == pytest.approx(72)


@pytest.mark.parametrize("skip", ["segments.up_ohm_3", "segments.down_ohm_8"])
def test_a_missing_value_fails(skip):
    with pytest.raises(spice.SimulationError, match=skip):
        segments.read(log_of(table(300, 360), skip=(skip,)))


def test_a_garbled_or_failed_value_fails():
    text = log_of(table(300, 360))
    with pytest.raises(spice.SimulationError):
        segments.read(text.replace("segments.up_ohm_4 = 75", "segments.up_ohm_4 = seventy"))
    with pytest.raises(spice.SimulationError):
        segments.read(text.replace("segments.down_ohm_2 = 180", "segments.down_ohm_2 = nan"))
    with pytest.raises(spice.SimulationError):
        segments.read(text + "segments.up_ohm_9 = 30\n")


# the deck on a driver of switched resistors

STAND_IN = """\
.subckt driver d db en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd vss
.model closed sw vt=0.35 vh=0 ron=1m roff=1e12
""" + "".join(f"""\
Sup_data{k} vddq up_data{k} d vss closed
Sup_enable{k} up_data{k} up_enable{k} en{k} vss closed
Rup{k} up_enable{k} pad {{up_ohms}}
Sdown_data{k} pad down_data{k} db vss closed
Sdown_enable{k} down_data{k} down_enable{k} en{k} vss closed
Rdown{k} down_enable{k} vss {{down_ohms}}
""" for k in range(8)) + ".ends driver\n"


def stand_in_bench(folder, up_ohms, down_ohms):
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param vdd=0.7 vddq=0.4 rscale=1 cscale=1 wire_scale=1\n"
                      f".param up_ohms={up_ohms} down_ohms={down_ohms}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(STAND_IN + spice.cells_text(["pad"]))
    return blocks.Bench("tt", folder, header, netlist)


@pytest.mark.parametrize("up, down", [(300, 360), (360, 300)])
def test_the_deck_measures_each_side_at_every_count(tmp_path, up, down):
    bench = stand_in_bench(tmp_path, up, down)
    choice = segments.calibrate(bench)
    for count, resistance in choice.table.items():
        assert resistance.up == pytest.approx(up / count, rel=1e-4)
        assert resistance.down == pytest.approx(down / count, rel=1e-4)
    assert choice.count == bench.segments == 7
    assert segments.figures(choice) == {"segments": 7, "driver_up_ohm": round(up / 7, 2),
                                        "driver_down_ohm": round(down / 7, 2)}


def test_a_driver_that_is_missing_fails(tmp_path):
    bench = stand_in_bench(tmp_path, 300, 360)
    bench.netlist.write_text(spice.cells_text(["pad"]))
    with pytest.raises(spice.SimulationError):
        segments.measure(bench)


# the model bench

def test_the_block_measurements_set_the_count_before_the_pulse_deck(tmp_path, monkeypatch, capsys):
    from haglane import frontend

    bench = stand_in_bench(tmp_path, 300, 360)
    seen = []

    def pulses(bench_like):
        seen.append(bench_like.segments)
        raise blocks.ClockLost(0.2, 0.1, 0.09)

    monkeypatch.setattr(frontend, "measure", lambda bench_like: {})
    monkeypatch.setattr(blocks, "pulses", pulses)
    monkeypatch.setenv("SIGNOFF_HEADER", str(bench.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bench.netlist))
    monkeypatch.setattr("sys.argv", ["bench", "model", "--corner", "tt", "--dir", str(tmp_path / "model")])
    lane_bench.main()
    assert seen == [7]
    out = capsys.readouterr().out
    assert "segments = 7\n" in out and "driver_up_ohm = 42.86\n" in out and "driver_down_ohm = 51.43\n" in out
    assert "clock_received = 0\n" in out


def test_a_caller_that_is_not_a_bench_gets_the_count_too(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from haglane import frontend

    bench = stand_in_bench(tmp_path, 300, 360)
    caller = SimpleNamespace(corner="tt", folder=tmp_path, header=bench.header, netlist=bench.netlist, segments=8)
    details = {}
    monkeypatch.setattr(frontend, "measure", lambda bench_like: {})
    monkeypatch.setattr(blocks, "pulses", lambda bench_like: (_ for _ in ()).throw(blocks.ClockLost(0.2, 0.1, 0.09)))
    with pytest.raises(blocks.ClockLost):
        blocks.measure(caller, details)
    assert caller.segments == details["segments"].count == 7


def test_the_victim_codes_carry_the_count():
    found = {"pins": [{"deskew": 30, "vref": 24, "trim_even": 1, "trim_odd": -2}] * 17, "clock_vref": 26}
    assert lane_bench.victim_codes(found, 5)["segments"] == 5
