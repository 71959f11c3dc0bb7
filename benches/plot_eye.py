#!/usr/bin/env python3
"""Draws the eye at the slicer input from a lane run's waveforms: doc/plots/eye_<corner>.png."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from breakoutdq import lane, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="the lane's run folder (default build/pin/CORNER/lane)")
    parser.add_argument("--out", help="default doc/plots/eye_CORNER.png")
    args = parser.parse_args()
    folder = Path(args.run or spice.ROOT / "build" / "pin" / args.corner / "lane")
    summary = json.loads((folder / "lane.json").read_text())
    data = spice.read_wrdata(folder / "lane.txt", summary["vectors"])
    ui, origin = lane.UI, summary["origin"]
    start, stop = origin + summary["settle"] * ui, origin + (summary["settle"] + summary["compared"]) * ui

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    t, v = data["x"], data["v(rxpad)"]
    span = 2 * ui
    for begin in np.arange(start - ui / 2, stop - span, ui):
        inside = (t >= begin) & (t <= begin + span)
        axes.plot((t[inside] - begin) * 1e12, v[inside] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    for threshold in summary["thresholds"]:
        axes.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (ps), 2 UI")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"Slicer input, {args.corner}, {summary['compared']} symbols (schematic)", fontsize=9)
    axes.set_xlim(0, span * 1e12)
    figure.tight_layout()
    out = Path(args.out or spice.ROOT / "doc" / "plots" / f"eye_{args.corner}.png")
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
