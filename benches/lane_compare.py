import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import step_check
from benches.lane import COMPARED_BITS, SETTLE
from benches.lane_deck import UI
from benches.sim import initial_solution

# LIMITS
# A candidate setting of the eye run must give every eye and level figure within VOLTAGE_LIMIT of
# the reference's, every edge and timing figure within TIME_LIMIT, and the same counts.
VOLTAGE_LIMIT = 2e-3
TIME_LIMIT = 0.5e-12

# A cheaper run of the same eye run must also give the reference's far-end wave over the compared
# bits, point by point within WAVE_VOLTAGE_LIMIT and crossing by crossing within WAVE_TIME_LIMIT.
WAVE_VOLTAGE_LIMIT = 1e-3
WAVE_TIME_LIMIT = 0.2e-12

# Figures that describe the run rather than the lane
RUN_RECORDS = ("lane_op_iterations", "lane_time_points", "lane_simulated_ns", "power_up_attempts", "blocks_cpu")
COUNTS = ("prbs_errors", "prbs_bits", "tap_copy_errors", "lv_transient_devices")

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.+)$")


def figures(text):
    """The numeric figures that a lane run printed, by name."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
    if "eye_height_mv" not in found:
        raise ValueError("no eye_height_mv among the printed figures")
    return found


def limit(name):
    """(scale to SI, limit in SI) of a figure, or None for a figure judged by no limit."""
    if name in COUNTS:
        return 1.0, 0.0
    if name.endswith("_mv"):
        return 1e-3, VOLTAGE_LIMIT
    if name.endswith("_v"):
        return 1.0, VOLTAGE_LIMIT
    if name.endswith("_ps"):
        return 1e-12, TIME_LIMIT
    if name.endswith("_ui"):
        return UI, TIME_LIMIT
    return None


def compare(reference, candidate):
    """One row a figure of the reference: name, reference, candidate, difference and verdict."""
    rows = []
    for name, value in reference.items():
        if name.startswith(RUN_RECORDS) or "cpu" in name:
            continue
        if name not in candidate:
            rows.append((name, value, None, None, "missing"))
            continue
        difference = candidate[name] - value
        judged = limit(name)
        if judged is None:
            verdict = "no limit"
        else:
            scale, bound = judged
            verdict = "agrees" if abs(difference * scale) <= bound * (1 + 1e-9) else "differs"
        rows.append((name, value, candidate[name], difference, verdict))
    return rows


def far_wave(path):
    """(time, far-end differential) of a lane_far.txt that the lane bench wrote."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise ValueError(f"{path}: unreadable far-end wave ({problem})") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, not a far-end wave")
    if not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise ValueError(f"{path}: the far-end wave holds a bad value or a time that does not rise")
    return table[:, 0], table[:, 1]


def wave_agreement(reference, candidate):
    """Largest far-end difference and crossing shift of candidate against reference over the compared bits."""
    return step_check.agreement(reference, candidate, SETTLE, SETTLE + COMPARED_BITS * UI)


def start_difference(reference, candidate):
    """(largest difference, its node, nodes in one solution only) of two initial transient solutions."""
    common = sorted(set(reference) & set(candidate))
    if not common:
        raise ValueError("the two initial solutions share no node")
    difference, node = max((abs(candidate[name] - reference[name]), name) for name in common)
    return difference, node, sorted(set(reference) ^ set(candidate))


def wave_lines(reference, candidate):
    result = wave_agreement(far_wave(reference), far_wave(candidate))
    failing = abs(result["difference"]) > WAVE_VOLTAGE_LIMIT or abs(result["shift"]) > WAVE_TIME_LIMIT
    lines = [f"far_difference_mv = {result['difference'] * 1e3:.4f}",
             f"far_shift_ps = {result['shift'] * 1e12:.4f}",
             f"far_mean_shift_ps = {result['mean_shift'] * 1e12:.4f}",
             f"far_crossings = {result['crossings']}"]
    return lines, failing


def start_lines(reference, candidate):
    difference, node, alone = start_difference(initial_solution(Path(reference).read_text(errors="replace")),
                                               initial_solution(Path(candidate).read_text(errors="replace")))
    lines = [f"start_difference_mv = {difference * 1e3:.4f}", f"start_difference_node: {node}",
             f"start_nodes_in_one_only = {len(alone)}"]
    return lines + ([f"start_nodes_in_one_only_names: {' '.join(alone[:20])}"] if alone else [])


def main(argv=None):
    parser = argparse.ArgumentParser(description="printed figures of two lane runs against the eye run's limits")
    parser.add_argument("reference", help="printed output of the reference run")
    parser.add_argument("candidate", help="printed output of the candidate run")
    parser.add_argument("--far", nargs=2, metavar=("REFERENCE", "CANDIDATE"),
                        help="lane_far.txt of both runs, compared point by point over the compared bits")
    parser.add_argument("--start", nargs=2, metavar=("REFERENCE", "CANDIDATE"),
                        help="logs of both eye runs, whose initial transient solutions are compared")
    args = parser.parse_args(argv)

    rows = compare(figures(Path(args.reference).read_text()), figures(Path(args.candidate).read_text()))
    for name, value, other, difference, verdict in rows:
        shown = "" if other is None else f"{other:.4f} {difference:+.4f}"
        print(f"{name:32s} {value:.4f} {shown} {verdict}")
    failing = [row[0] for row in rows if row[4] in ("differs", "missing")]
    if args.far:
        lines, wave_fails = wave_lines(*args.far)
        print("\n".join(lines))
        if wave_fails:
            failing.append("far_end_wave")
    if args.start:
        print("\n".join(start_lines(*args.start)))
    print(f"lane_compare_figures = {len(rows)}")
    print(f"lane_compare_failing = {len(failing)}")
    if failing:
        print(f"lane_compare_failing_names: {' '.join(failing)}")
    return 1 if failing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as problem:
        print(f"lane_compare failed: {problem}", file=sys.stderr)
        sys.exit(1)
