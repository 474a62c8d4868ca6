import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.lane import COMPARED_BITS, SETTLE, UI


def figure(run_folder, name):
    # signoff keeps the lane's output in command.log, the tap sweep in lane.out
    logs = [run_folder / "command.log", run_folder / "lane.out"]
    text = "".join(path.read_text() for path in logs if path.exists())
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    return float(match.group(1)) if match else None


def main(run_folder, output):
    run_folder = Path(run_folder)
    data = np.loadtxt(run_folder / "lane_far.txt")
    time, far = data[:, 0], data[:, 1]
    phase = figure(run_folder, "sample_phase_ui")
    threshold = figure(run_folder, "threshold_mv")
    if phase is None or threshold is None:
        raise SystemExit(f"no lane figures in {run_folder}")

    # fold two UI about the sampling point
    grid = np.arange(SETTLE, SETTLE + COMPARED_BITS * UI, UI / 64)
    values = np.interp(grid, time, far) * 1e3 - threshold
    offset = ((grid - SETTLE) / UI - phase + 1.0) % 2.0 - 1.0
    cut = np.where(np.diff(offset) < 0)[0] + 1

    fig, axis = plt.subplots(figsize=(4.2, 3.0), dpi=80)
    for piece_time, piece_value in zip(np.split(offset, cut), np.split(values, cut)):
        axis.plot(piece_time, piece_value, color="tab:blue", linewidth=0.5, alpha=0.6)
    axis.axvline(0, color="gray", linewidth=0.5)
    axis.axhline(0, color="gray", linewidth=0.5)
    height = figure(run_folder, "eye_height_mv")
    width = figure(run_folder, "eye_width_ui")
    axis.set_title(f"far-end eye at {run_folder.name}, {height:.0f} mV, {width:.2f} UI", fontsize=9)
    axis.set_xlabel("time from sampling point (UI)", fontsize=8)
    axis.set_ylabel("differential about its mean (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
