import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches.selftest import CODES

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
MARKERS = {"tt": "o", "slow_hot": "s", "slow_cold": "v", "fast_cold": "^"}


def read_scan(text):
    """Reported and computed differences by code, and the rail count, from a blocks run's printed figures."""
    def figure(name):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"no figure {name}")
        try:
            return float(match.group(1))
        except ValueError as error:
            raise ValueError(f"figure {name} is not a number: {match.group(1)}") from error

    reported = [figure(f"selftest_code{code:02d}_lsb") for code in range(CODES)]
    if any(value != round(value) for value in reported):
        raise ValueError("a reported difference is not a whole code")
    computed = [figure(f"selftest_computed_code{code:02d}_lsb") for code in range(CODES)]
    return {"reported": [int(value) for value in reported], "computed": computed,
            "rail_codes": int(figure("selftest_rail_codes")), "error": figure("selftest_error_lsb")}


def main(folder, output):
    folder = Path(folder)
    fig, axis = plt.subplots(figsize=(4.2, 3.0), dpi=80)
    codes = list(range(CODES))
    for corner in CORNERS:
        log = folder / corner / "command.log"
        if not log.exists():
            raise SystemExit(f"no blocks run at {corner}: {log} is missing")
        scan = read_scan(log.read_text())
        line, = axis.plot(codes, scan["computed"], linewidth=0.8)
        axis.plot(codes, scan["reported"], MARKERS[corner], color=line.get_color(), markersize=3,
                  label=f"{corner}, {scan['error']:.2f} LSB")
    axis.set_title("self-test reading (marks) and transistor swing (lines)", fontsize=9)
    axis.set_xlabel("modulation code", fontsize=8)
    axis.set_ylabel("nine-ones less seven-ones trip (thr LSB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, title="corner, worst error", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
