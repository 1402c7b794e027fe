"""Bias bench tests"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from haglane.spice import ROOT, SimulationError, cells_text, corners, header, run, values  # noqa: E402

BENCH = ROOT / "benches" / "bias.sp"
FIGURES = ["bias.vbp_mv", "bias.vbn_mv", "bias.branch_ua", "bias.supply_ua", "bias.tail_ua",
           "bias.startup_leak_na", "bias.vbp_settle_ps", "bias.vbn_settle_ps", "bias.ramp_error_mv"]

# stand-in ringing on vbp, single pole on vbn
# With vbp ideal, gmin and source stepping lose the operating point of the balanced clock
# receiver drawn in units, and KLU finds it, so the stand-in deck runs with KLU.
RING_R, RING_L, RING_C = 7.0, 0.633e-9, 10e-12
VBN_TAU = 150e-12

STAND_IN = f"""* bias stand-in
.subckt bias vbp vbn vdd vss
Bset set_p vss v = 0.3 + 5m*u(time - 50n)
Rring set_p ring {RING_R}
Lring ring vbp {RING_L}
Cring vbp vss {RING_C}
Vset_n set_n vss 0.2
Rsettle set_n vbn 1k
Csettle vbn vss {VBN_TAU / 1e3}
Iref vdd diode 5u
Nn_diode diode diode vss vss nmos_slvt l=20n nfin=4
Ileak vdd kick 2n
Nn_kick kick kick vss vss nmos_rvt l=20n nfin=1
Rload vdd vss 100k
.ends bias
.option klu
"""


def bench(folder, name, corner, bias_text):
    """Run the bias bench at one corner with the given bias subcircuit."""
    print(f"running the bias bench ({name}) at {corner} in {folder}")
    body = BENCH.read_text().split("\n", 1)[1]
    deck = f"* {name} at {corner}\n{header(corner)}{bias_text}{cells_text(['preamp', 'clock_receiver'])}{body}"
    return run(deck, folder, name)


def ringing_settle(band=2e-3, final=0.3):
    """Last time the series RLC step response is outside the band."""
    decay = RING_R / (2 * RING_L)
    ring = math.sqrt(1 / (RING_L * RING_C) - decay**2)
    time = np.linspace(0, 3e-9, 3_000_001)
    error = np.abs(final * np.exp(-decay * time) * (np.cos(ring * time) + decay / ring * np.sin(ring * time)))
    return time[np.nonzero(error > band)[0][-1]]


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    return values(bench(folder, "stand_in", "tt", STAND_IN), FIGURES)


# Known answers from the stand-in

def test_levels(stand_in):
    assert stand_in["bias.vbp_mv"] == pytest.approx(300, abs=0.01)
    assert stand_in["bias.vbn_mv"] == pytest.approx(200, abs=0.01)


def test_currents(stand_in):
    supply = corners()["tt"]["vdd"]
    assert stand_in["bias.branch_ua"] == pytest.approx(5.0, abs=1e-3)
    assert stand_in["bias.startup_leak_na"] == pytest.approx(2.0, abs=0.01)
    assert stand_in["bias.supply_ua"] == pytest.approx(1e6 * (supply / 100e3 + 5e-6 + 2e-9), abs=0.01)
    assert 20 < stand_in["bias.tail_ua"] < 200


def test_settling_takes_the_last_exit_from_the_band(stand_in):
    assert stand_in["bias.vbp_settle_ps"] == pytest.approx(1e12 * ringing_settle(), abs=3)


def test_settling_of_vbn_is_its_own(stand_in):
    assert stand_in["bias.vbn_settle_ps"] == pytest.approx(1e12 * VBN_TAU * math.log(100), abs=2)


def test_ramp_error(stand_in):
    assert stand_in["bias.ramp_error_mv"] == pytest.approx(5.0, abs=0.05)


# Inputs that must fail

def test_unsettled_node_leaves_its_figure_missing(tmp_path):
    slow = STAND_IN.replace(f"Csettle vbn vss {VBN_TAU / 1e3}", "Csettle vbn vss 2p")
    with pytest.raises(SimulationError, match="bias.vbn_settle_ps"):
        values(bench(tmp_path, "slow", "tt", slow), FIGURES)


def test_missing_start_up_device_fails(tmp_path):
    missing = STAND_IN.replace("Nn_kick kick kick vss vss nmos_rvt l=20n nfin=1\n", "")
    with pytest.raises(SimulationError):
        values(bench(tmp_path, "missing", "tt", missing), FIGURES)


def test_garbled_subcircuit_fails(tmp_path):
    garbled = STAND_IN.replace(".subckt bias vbp vbn vdd vss", ".subckt bias vbp vdd vss")
    with pytest.raises(SimulationError):
        values(bench(tmp_path, "garbled", "tt", garbled), FIGURES)


# The bias block itself

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_bias_settles_within_a_nanosecond(tmp_path, corner):
    found = values(bench(tmp_path, "bias", corner, cells_text(["bias"])), FIGURES)
    assert found["bias.vbp_settle_ps"] < 1000
    assert found["bias.vbn_settle_ps"] < 1000
    assert found["bias.startup_leak_na"] < 1
    assert found["bias.ramp_error_mv"] < 2
