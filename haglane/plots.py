"""Plots for the datasheet from recorded runs"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from haglane import measure
from haglane.stimulus import UI


def eye_plot(folder, record, path):
    """The victim's far pad folded on two UIs over the compared window."""
    time, (pad, *_) = measure.read_wrdata(folder / "pads.txt")
    start, stop = record["eye_start"], record["eye_stop"]
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    for first in np.arange(start, stop - 2 * UI, UI):
        inside = (time >= first) & (time <= first + 2 * UI)
        axes.plot((time[inside] - first) * 1e12, pad[inside] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far pad (mV)")
    axes.set_title(f"victim far pad, neighbours switching, {record['corner']}")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def deskew_plot(parameters, path):
    """Even and odd sampling instants against deskew code, from a model bench's block parameters."""
    sampling = parameters["sampling"]
    even = np.array(sampling["even_s"]) * 1e12
    odd = np.array(sampling["odd_s"]) * 1e12
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    axes.plot(even - even[0], marker=".", linewidth=0.8, label="even sampler")
    axes.plot(odd - odd[0], marker=".", linewidth=0.8, label="odd sampler")
    measured = sampling.get("measured_codes")
    if measured:
        axes.plot(measured, even[measured] - even[0], "o", fillstyle="none", color="black", label="measured codes")
    axes.set_xlabel("deskew code")
    axes.set_ylabel("delay from code 0 (ps)")
    axes.set_title(f"sampling instant against deskew code, {parameters['corner']}")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def trace_plot(entry, path):
    """One pin's two-dimensional eye scan as the logic counted it, with the codes it chose."""
    pin = entry["trace"]["pin"]
    points = np.array(entry["trace"]["points"])
    if points.size == 0:
        raise ValueError(f"the {entry['case']} record holds no scan points")
    grid = np.full((64, 64), np.nan)
    for deskew, vref, even, odd in points:
        grid[vref, deskew] = 2 * (even == 0) + (odd == 0)
    chosen = entry["pins"][pin]
    figure, axes = plt.subplots(figsize=(4.5, 3.4), dpi=100)
    colours = matplotlib.colors.ListedColormap(["#d9d9d9", "#9ecae1", "#fdae6b", "#31a354"])
    axes.imshow(grid, origin="lower", cmap=colours, vmin=-0.5, vmax=3.5, aspect="auto", interpolation="nearest")
    axes.plot(chosen["deskew"], chosen["vref"], "k+", markersize=12, markeredgewidth=2)
    handles = [matplotlib.patches.Patch(color=colour, label=label) for colour, label in
               zip(colours.colors, ("both fail", "odd passes", "even passes", "both pass"))]
    axes.legend(handles=handles, fontsize=6, loc="upper right")
    axes.set_xlabel("deskew code")
    axes.set_ylabel("VREF code")
    axes.set_title(f"eye scan of pin {pin}, case {entry['case']}, trained codes marked", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def margin_plot(folder, path):
    """log10 BER of the worse sampler over phase and threshold about its trained point, from a model bench's run."""
    from haglane.model import parameters, pulse, stateye

    record = json.loads((folder / "contour.json").read_text())
    params = parameters.check(json.loads((folder / "parameters_driven.json").read_text()))
    sampler = min(("even", "odd"), key=lambda side: record[f"contour_height_{side}_mv"])
    phase = pulse.centre(params.victim) + record[f"sample_phase_{sampler}_ps"] * 1e-12
    threshold = record[f"threshold_{sampler}_mv"] * 1e-3
    offsets = (record["height_offset_a_ps"] * 1e-12, record["height_offset_b_ps"] * 1e-12)
    phases = phase + params.ui * np.linspace(-0.5, 0.5, 81)
    thresholds = threshold + np.linspace(-0.1, 0.1, 81)
    rates = stateye.ber_map(params, phases, thresholds, offsets_s=offsets)
    figure, axes = plt.subplots(figsize=(4.5, 3.4), dpi=100)
    shown = np.log10(np.clip(rates, 1e-30, 1.0))
    image = axes.contourf((phases - phase) / params.ui, (thresholds - threshold) * 1e3, shown,
                          levels=np.arange(-30, 1, 2), cmap="viridis")
    axes.contour((phases - phase) / params.ui, (thresholds - threshold) * 1e3, shown, levels=[-16],
                 colors="white", linewidths=1.2)
    axes.plot(0, 0, "w+", markersize=10, markeredgewidth=2)
    figure.colorbar(image, ax=axes, label="log10 BER")
    axes.set_xlabel("phase from the trained point (UI)")
    axes.set_ylabel("threshold from the trained point (mV)")
    axes.set_title(f"model eye at {params.corner}, {sampler} sampler, 1e-16 contour in white", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from recorded runs")
    parser.add_argument("kind", choices=("lane", "deskew", "trace", "margin"))
    parser.add_argument("record", help="lane: the lane bench's run folder; deskew: a parameter file; "
                                       "trace: the logic bench's cases.jsonl; margin: the model bench's run folder")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--case", default="legal_skew_ss", help="trace: the case whose scan is drawn")
    args = parser.parse_args()
    out = Path(args.out)
    if args.kind == "lane":
        folder = Path(args.record)
        record = json.loads((folder / "lane.json").read_text())
        print(f"plotting the {record['corner']} lane run in {folder}")
        eye_plot(folder, record, out / f"lane_eye_{record['corner']}.png")
    elif args.kind == "deskew":
        parameters = json.loads(Path(args.record).read_text())
        print(f"plotting the {parameters['corner']} sampling instants from {args.record}")
        deskew_plot(parameters, out / f"deskew_delay_{parameters['corner']}.png")
    elif args.kind == "margin":
        folder = Path(args.record)
        print(f"plotting the model's margin scan from {folder}")
        corner = json.loads((folder / "parameters_driven.json").read_text())["corner"]
        margin_plot(folder, out / f"margin_{corner}.png")
    else:
        entries = [json.loads(line) for line in Path(args.record).read_text().splitlines() if line.strip()]
        found = [entry for entry in entries if entry["case"] == args.case and entry.get("trace")]
        if not found:
            raise SystemExit(f"{args.record} holds no scan trace of case {args.case}")
        print(f"plotting the scan of case {args.case} from {args.record}")
        trace_plot(found[0], out / "training_trace.png")


if __name__ == "__main__":
    main()
