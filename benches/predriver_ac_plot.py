#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^RESULT ce=(on|off) gain_db=(\S+) f3db_ghz=(\S+) peaking_db=(\S+)$")


def read_response(path):
    rows = path.read_text().split("\n")
    if not rows or rows[0].split() != ["frequency", "response"]:
        raise SystemExit(f"{path}: unexpected header")
    data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise SystemExit(f"{path}: too few points")
    return data[:, 0], data[:, 1]


def read_results(log):
    found = {}
    for line in log.read_text().splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1)] = tuple(float(x) for x in match.group(2, 3, 4))
    if set(found) != {"on", "off"}:
        raise SystemExit(f"{log}: results for both cases are missing")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", type=Path, default=None)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "predriver_ac.png")
    args = parser.parse_args()
    rundir = args.rundir or ROOT / "build" / "bench" / f"predriver_ac-{args.corner}"

    deck = ROOT / "benches" / "predriver_ac.sp"
    subprocess.run([str(ROOT / "benches" / "run.sh"), str(deck), args.corner, str(rundir)], check=True)
    results = read_results(rundir / "run.log")

    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    styles = {"on": ("with C_E", "-"), "off": ("without C_E", "--")}
    for case, (label, line) in styles.items():
        frequency, gain = read_response(rundir / f"predriver_ac_{case}")
        _, f3db, peaking = results[case]
        axis.semilogx(frequency / 1e9, gain, line, color="black",
                      label=f"{label}: f-3dB {f3db:.1f} GHz, peaking {peaking:.2f} dB")
    axis.set_xlim(0.1, 200)
    axis.set_ylim(-10, 12)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.out, dpi=100)
    size = args.out.stat().st_size
    if size > 60_000:
        sys.exit(f"{args.out}: {size} bytes, over 60 kB")
    print(f"{args.out} ({size} bytes)")


if __name__ == "__main__":
    main()
