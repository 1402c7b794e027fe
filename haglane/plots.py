"""Plots of a lane run for the datasheet"""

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
    time, (pad, _) = measure.read_wrdata(folder / "pads.txt")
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


def deskew_plot(record, path):
    """Sampling-clock delay against deskew code, from the lane's code sweep."""
    rise = np.array(record["delay_rise_ps"])
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    axes.plot(rise - rise[0], marker=".", linewidth=0.8, label="clk rise")
    axes.plot(np.array(record["delay_fall_ps"]) - rise[0], marker=".", linewidth=0.8, label="clkb rise")
    axes.set_xlabel("deskew code")
    axes.set_ylabel("delay from code 0 (ps)")
    axes.set_title(f"deskew line in the clock path, {record['corner']}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plots of a lane run")
    parser.add_argument("run", help="the lane bench's run folder")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    folder = Path(args.run)
    record = json.loads((folder / "lane.json").read_text())
    print(f"plotting the {record['corner']} lane run in {folder}")
    eye_plot(folder, record, Path(args.out) / f"lane_eye_{record['corner']}.png")
    deskew_plot(record, Path(args.out) / f"deskew_delay_{record['corner']}.png")


if __name__ == "__main__":
    main()
