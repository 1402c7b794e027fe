"""Interposer channel check"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import generate  # noqa: E402  (before numpy, to hold BLAS to one thread)
from haglane.spice import ROOT, SimulationError, header, run, values  # noqa: E402

import numpy as np  # noqa: E402

LOSS_DB = (2.0, 0.1)
FEXT_DB = (-22.0, 0.5)
PULSE_ERROR_MAX_PCT = 5.0
AC_ERROR_MAX_DB = 0.02

PULSE_START, PULSE_EDGE, PULSE_WIDTH = 20e-12, 10e-12, 62.5e-12
PULSE_STOP, PULSE_STEP = 1e-9, 0.25e-12
FFT_WINDOW = 2e-9


LOADS = """\
Rsource_a in_a 0 50
Rsource_v drive in_v 50
Rsource_b in_b 0 50
Xchannel in_a in_v in_b out_a out_v out_b 0 channel
Rload_a out_a 0 50
Rload_v out_v 0 50
Rload_b out_b 0 50
"""


def deck(title, body, corner="tt"):
    """A deck with the corner header, the generated channel and a bench body."""
    channel = (ROOT / "channel" / "channel.sp").read_text()
    return f"* {title}\n{header(corner)}{channel}\n{body}\n.end\n"


def ac_body():
    # An ac source of 2 V behind 50 ohm makes every far-end voltage read as its S-parameter. Each control block
    # ends in quit, because in batch mode ngspice would run the analysis again after it and fail with no data.
    return f"""{LOADS}Vdrive drive 0 dc 0 ac 2
Vsingle drive_s 0 dc 0 ac 2
Rsource_s drive_s in_s 50
Xsingle in_s out_s 0 channel_single
Rload_s out_s 0 50
.ac lin 200 0.1G 20G
.meas ac victim_db find vdb(out_v) at=8e9
.meas ac fext_a_db find vdb(out_a) at=8e9
.meas ac fext_b_db find vdb(out_b) at=8e9
.meas ac single_db find vdb(out_s) at=8e9
.control
set wr_singlescale
run
wrdata channel_ac.txt v(out_v) v(out_a) v(out_b) v(out_s)
quit
.endc
"""


def tran_body():
    flat = PULSE_WIDTH - PULSE_EDGE
    return f"""{LOADS}Vdrive drive 0 pulse(0 1 {PULSE_START} {PULSE_EDGE} {PULSE_EDGE} {flat} 10n)
.tran 0.1p {PULSE_STOP} 0 {PULSE_STEP}
.meas tran peak_v max v(out_v)
.control
set wr_singlescale
run
linearize
wrdata channel_tran.txt v(out_v)
quit
.endc
"""


def read_table(path, columns):
    """A whitespace table of numbers with exactly the given column count; anything else raises."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise SimulationError(f"{path.name} has shape {table.shape}, expected (rows, {columns})")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds values that are not finite")
    return table


def measures(log):
    """The 8 GHz S-parameters in dB from an ac log. A missing or failed one raises."""
    names = ["victim_db", "fext_a_db", "fext_b_db", "single_db"]
    found = values(log, names)
    return {name: found[name] for name in names}


def trapezoid(time):
    """The bench pulse: 1 V, 62.5 ps wide at half height, 10 ps edges."""
    corners = PULSE_START + np.array([0, PULSE_EDGE, PULSE_WIDTH, PULSE_WIDTH + PULSE_EDGE])
    return np.interp(time, corners, [0, 1, 1, 0])


def model_pulse(time):
    """The victim response from an FFT of the scikit-rf S21, 50 ohm source and load."""
    count = int(round(FFT_WINDOW / PULSE_STEP))
    grid = np.arange(count) * PULSE_STEP
    frequency = np.fft.rfftfreq(count, PULSE_STEP)
    s21 = generate.channel_network(frequency).s[:, 4, 1]
    response = np.fft.irfft(np.fft.rfft(trapezoid(grid)) * s21 / 2, count)
    return np.interp(time, grid, response)


def pulse_error(reference, simulated):
    """Largest difference between two sampled responses, in percent of the reference peak."""
    reference, simulated = np.asarray(reference, float), np.asarray(simulated, float)
    if reference.shape != simulated.shape or reference.size < 2:
        raise ValueError(f"responses differ in shape: {reference.shape} and {simulated.shape}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(simulated))):
        raise ValueError("responses hold values that are not finite")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference response is zero")
    return float(np.max(np.abs(simulated - reference)) / peak * 100)


def decibels(value):
    return 20 * np.log10(np.abs(value))


def measure(folder, corner="tt"):
    """Run both decks in folder; return the figures and the curves for the plot."""
    folder = Path(folder)

    # Run the ac deck
    print(f"channel: ac run at {corner} in {folder}", file=sys.stderr)
    found = measures(run(deck("channel ac", ac_body(), corner), folder, "channel_ac"))
    table = read_table(folder / "channel_ac.txt", 9)
    frequency = table[:, 0]
    spice = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
             for index, name in enumerate(["victim", "fext_a", "fext_b", "single"])}

    # Compare with the scikit-rf model
    network = generate.channel_network(frequency)
    model = {"victim": network.s[:, 4, 1], "fext_a": network.s[:, 3, 1], "fext_b": network.s[:, 5, 1],
             "single": generate.single_network(frequency).s[:, 1, 0]}
    band = frequency >= 1e9
    ac_error = max(np.max(np.abs(decibels(spice[name][band]) - decibels(model[name][band]))) for name in spice)

    # Run the pulse deck
    print(f"channel: pulse run at {corner} in {folder}", file=sys.stderr)
    log = run(deck("channel pulse", tran_body(), corner), folder, "channel_tran")

    # Compare with an FFT of the scikit-rf S21
    values(log, ["peak_v"])
    pulse = read_table(folder / "channel_tran.txt", 2)
    error = pulse_error(model_pulse(pulse[:, 0]), pulse[:, 1])

    results = {
        "channel.loss_db_8ghz": -found["victim_db"],
        "channel.fext_db_8ghz_a": found["fext_a_db"],
        "channel.fext_db_8ghz_b": found["fext_b_db"],
        "channel.pulse_error_pct": error,
        "channel.ac_error_db": ac_error,
        "channel.loss_db_8ghz_single": -found["single_db"],
    }
    return results, frequency, spice, model


def failures(results):
    """Messages for every figure outside its limit."""
    found = []
    target, tolerance = LOSS_DB
    if not abs(results["channel.loss_db_8ghz"] - target) <= tolerance:
        found.append(f"line loss {results['channel.loss_db_8ghz']:.3f} dB, expected {target} +- {tolerance}")
    target, tolerance = FEXT_DB
    for side in ("a", "b"):
        value = results[f"channel.fext_db_8ghz_{side}"]
        if not abs(value - target) <= tolerance:
            found.append(f"FEXT from {side} {value:.2f} dB, expected {target} +- {tolerance}")
    if not results["channel.pulse_error_pct"] < PULSE_ERROR_MAX_PCT:
        found.append(f"pulse error {results['channel.pulse_error_pct']:.2f} %, limit {PULSE_ERROR_MAX_PCT}")
    if not results["channel.ac_error_db"] < AC_ERROR_MAX_DB:
        found.append(f"ngspice and scikit-rf differ by {results['channel.ac_error_db']:.3f} dB")
    return found


def plot(frequency, spice, model, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (loss_axes, fext_axes) = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    gigahertz = frequency / 1e9

    # Draw insertion loss
    loss_axes.plot(gigahertz, -decibels(model["victim"]), color="C0", label="victim, scikit-rf")
    loss_axes.plot(gigahertz[::8], -decibels(spice["victim"][::8]), "o", color="C0", markersize=3,
                   label="victim, ngspice ac")
    loss_axes.plot(gigahertz, -decibels(model["single"]), color="C2", label="single, scikit-rf")
    loss_axes.plot(gigahertz[::8], -decibels(spice["single"][::8]), "s", color="C2", markersize=3,
                   label="single, ngspice ac")
    loss_axes.set(xlabel="frequency (GHz)", ylabel="insertion loss (dB)", xlim=(0, 20))

    # Draw far-end crosstalk, with the markers of b offset because the two curves coincide
    for name, color, style, first in (("fext_a", "C1", "-", 0), ("fext_b", "C3", "--", 4)):
        side = name[-1]
        fext_axes.plot(gigahertz, decibels(model[name]), style, color=color, label=f"from {side}, scikit-rf")
        fext_axes.plot(gigahertz[first::8], decibels(spice[name][first::8]), "o", color=color, markersize=3,
                       label=f"from {side}, ngspice ac")
    fext_axes.set(xlabel="frequency (GHz)", ylabel="far-end crosstalk (dB)", xlim=(0, 20))

    for axes in (loss_axes, fext_axes):
        axes.axvline(8, color="gray", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Check the generated channel in ngspice against scikit-rf")
    parser.add_argument("--dir", default=str(ROOT / "build" / "channel"), help="run folder")
    parser.add_argument("--corner", default="tt", help="header corner; the line model itself has no corners")
    parser.add_argument("--plot", help="where to write the loss and crosstalk plot (default: in the run folder)")
    args = parser.parse_args()

    try:
        results, frequency, spice, model = measure(args.dir, args.corner)
    except (SimulationError, ValueError) as error:
        sys.exit(f"channel: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")

    path = Path(args.plot) if args.plot else Path(args.dir) / "channel_loss.png"
    print(f"channel: writing {path}", file=sys.stderr)
    plot(frequency, spice, model, path)

    found = failures(results)
    for message in found:
        print(f"channel: FAIL {message}", file=sys.stderr)
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
