"""Reading the flow's reports"""

from pathlib import Path

import pytest

from haglane import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def timing(corner, setup, hold):
    """A timing report of one corner, cut down from a routed run, with chosen slacks."""
    text = case(f"flow_timing_{corner}.txt")
    text = text.replace("@SETUP_VERDICT@", "MET" if setup >= 0 else "VIOLATED")
    text = text.replace("@HOLD_VERDICT@", "MET" if hold >= 0 else "VIOLATED")
    return text.replace("@SETUP@", f"{setup:.3f}").replace("@HOLD@", f"{hold:.3f}")


# one corner

def test_known_report():
    read = flow.parse_timing(case("flow_timing_known.txt"), "slow")
    assert read["setup"] == pytest.approx(-762.196)
    assert read["hold"] == pytest.approx(23.276)
    assert read["unconstrained"] == 0


@pytest.mark.parametrize("setup, hold", [(12.5, 3.25), (-40.0, -2.5), (250.125, -0.001)])
def test_slack_signs(setup, hold):
    read = flow.parse_timing(timing("fast", setup, hold), "fast")
    assert read["setup"] == pytest.approx(setup)
    assert read["hold"] == pytest.approx(hold)


def test_swapped_sides_fail():
    text = timing("fast", 12.5, 3.25).replace("worst slack max", "worst slack tmp")
    text = text.replace("worst slack min", "worst slack max").replace("worst slack tmp", "worst slack min")
    with pytest.raises(flow.ReportError, match="disagrees"):
        flow.parse_timing(text, "fast")


def test_wrong_corner_fails():
    with pytest.raises(flow.ReportError, match="corner"):
        flow.parse_timing(timing("fast", 1.0, 1.0), "slow")


def test_unannotated_fails():
    text = timing("slow", 1.0, 1.0).replace("without parasitics 0", "without parasitics 12")
    with pytest.raises(flow.ReportError, match="parasitics"):
        flow.parse_timing(text, "slow")


def test_no_timed_path_fails():
    text = timing("slow", 1.0, 1.0).replace("worst slack max 1.000", "worst slack max INF")
    with pytest.raises(flow.ReportError, match="INF"):
        flow.parse_timing(text, "slow")


@pytest.mark.parametrize("cut", ["haglane end", "worst slack min", "without parasitics", "slack (MET)"])
def test_cut_report_fails(cut):
    text = timing("slow", 1.0, 1.0)
    lines = [line for line in text.splitlines() if cut not in line]
    assert len(lines) < len(text.splitlines())
    with pytest.raises(flow.ReportError):
        flow.parse_timing("\n".join(lines), "slow")


def test_garbled_slack_fails():
    text = timing("slow", 1.0, 1.0).replace("worst slack max 1.000", "worst slack max 1.0O0")
    with pytest.raises(flow.ReportError):
        flow.parse_timing(text, "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read(tmp_path / "haglane_timing_slow.txt")


# both corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(order):
    reports = {"slow": timing("slow", -30.0, 8.0), "fast": timing("fast", 45.0, -2.0)}
    corners = {name: flow.parse_timing(reports[name], name) for name in order}
    assert flow.worst(corners) == {"setup": -30.0, "hold": -2.0}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_each_side_apart(order):
    reports = {"slow": timing("slow", 5.0, 20.0), "fast": timing("fast", 40.0, 3.0)}
    corners = {name: flow.parse_timing(reports[name], name) for name in order}
    assert flow.worst(corners) == {"setup": 5.0, "hold": 3.0}


def test_missing_corner_fails():
    corners = {"slow": flow.parse_timing(timing("slow", 5.0, 20.0), "slow")}
    with pytest.raises(flow.ReportError, match="fast"):
        flow.worst(corners)


# routing and synthesis

def test_route_violations():
    text = case("flow_route.txt")
    assert flow.parse_violations(text) == 0
    assert flow.parse_violations(text.replace("violations = 0.", "violations = 3.")) == 3


def test_unfinished_route_fails():
    text = case("flow_route.txt")
    cut = text[:text.index("[INFO DRT-0198]")]
    with pytest.raises(flow.ReportError, match="finish"):
        flow.parse_violations(cut)


def test_synthesis_cells():
    assert flow.parse_cells(case("flow_synth_stat.txt")) == (48340, 6480.0)


def test_garbled_synthesis_fails():
    text = case("flow_synth_stat.txt").replace("6.48E+03 cells", "6.48E+03 cell")
    with pytest.raises(flow.ReportError):
        flow.parse_cells(text)


def test_layout_area_and_cells():
    text = case("flow_extract.txt")
    assert flow.parse_area(text) == (43.0, 64.0)
    assert flow.parse_instances(text) == 402


def test_report_of_every_path_group():
    read = flow.parse_timing(case("flow_timing_groups.txt"), "slow")
    assert read["setup"] == pytest.approx(-1461.434)
    assert read["hold"] == pytest.approx(59.118)


def test_group_path_worse_than_worst_slack_fails():
    text = case("flow_timing_groups.txt").replace("-213.714   slack (VIOLATED)", "-2213.714   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="disagrees"):
        flow.parse_timing(text, "slow")
