import sys

import numpy as np

from benches import evaluate, lane_deck
from benches.measure import read_wrdata, sample
from benches.sim import (ROOT, SimError, bits_of, child_cpu_seconds, environment, includes, initial_solution, nodesets,
                         pwl, run_folder, run_ngspice)

# CLOCKS
# The tree's clocks keep the lane's phases: ck531 rises 0.61 ns and ck1g 0.99 ns after every ck265
# edge. Every time is a 50 % point, at the bench sources for the deck and at the tree's pins for the
# figures.
PERIOD = lane_deck.PERIOD_CK265
HALF_BIT = lane_deck.PERIOD_CKI
FIRST_RISE = 0.75e-9
CK531_PHASE = lane_deck.CK531_RISE - lane_deck.CK265_RISE
CK1G_PHASE = lane_deck.CK1G_RISE - lane_deck.CK265_RISE
EDGE_0_100 = lane_deck.EDGE_0_100

# A 20 ps cap decided every bit as a 10 ps cap did at tt and slow_cold, moved the window's edges
# by at most 1.5 ps (a thirtieth of the search step) and took a quarter less CPU time. A 5 ps cap
# gave the same edges as 10 ps for 1.4 times the CPU time.
MAX_STEP = 20e-12

# WORDS
# Word B is the complement of word A, so every input toggles once, at the ck265 edge FIRST_RISE +
# PERIOD plus the offset of its lane. A change too early spoils bits 16 to 31 of word A, which the
# first stage latches at the ck265 fall before that edge, and a change too late spoils bits 0 to 15
# of word B. The run decides all of word A and the first half of word B.
WORD_A = 0x70BE5734
WORD_B = ~WORD_A & 0xFFFFFFFF
LANES = 4
SLOTS_A = 8
SLOTS_B = 4
LANE_DELAY_MAX = 0.6e-9

# SEARCH
# Lane k carries d[k], d[k+4] ... d[k+28] through cells of its own at every stage, and the four
# lanes share only the clock buffers. Each run therefore tries two offsets on each side of the
# window at once, lanes 0 and 1 for the early edge and lanes 2 and 3 for the late one, and cuts
# both brackets to a third. A lane changes all its bits at its offset, as the logic changes d:
# with d16 to d31 changed early and only d0 to d15 late, the late edge came 45 to 68 ps later at
# slow_hot and slow_cold. The brackets are source offsets against the ck265 rise, 0.4 ns wide,
# so that two runs give 44 ps steps. They hold the edges of the four locked corners (at the
# sources, -1.80 to -1.88 ns and +1.00 to +1.10 ns) with 0.15 ns to spare on either side, and a
# run whose inner end errs or whose outer end passes fails.
EARLY_LANES = (0, 1)
LATE_LANES = (2, 3)
EARLY_BRACKET = (-1.64e-9, -2.04e-9)
LATE_BRACKET = (0.85e-9, 1.25e-9)
RUNS = 2


class WindowError(SimError):
    pass


# DECK

def lane_of(bit):
    return bit % LANES


def data_source(bit, offset, vdd):
    change = FIRST_RISE + PERIOD + offset
    before, after = bits_of(WORD_A, 32)[bit], bits_of(WORD_B, 32)[bit]
    return pwl([0.0, change - EDGE_0_100 / 2, change + EDGE_0_100 / 2], [vdd * before, vdd * before, vdd * after])


def stop_time():
    return FIRST_RISE + CK1G_PHASE + (SLOTS_A + SLOTS_B) * HALF_BIT + LANE_DELAY_MAX


def saved():
    return ["v(ck265)", "v(ck1g)"] + [f"v(d{bit})" for bit in range(32)] + [f"v(l{lane})" for lane in range(LANES)]


def deck(env, offsets, start=None):
    if sorted(offsets) != list(range(LANES)):
        raise WindowError(f"offsets for lanes {sorted(offsets)}, expected 0 to {LANES - 1}")
    vdd = env["vdd"]
    lines = [f"* tree data window {env['corner']}", includes(env), f".include {ROOT}/circuits/ser_tree.sp", "",
             "* SUPPLIES", "vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}", "vbench bench 0 {vdd}", ""]

    lines.append("* CLOCKS THROUGH 50 OHM")
    lines += lane_deck.clock("ck265", 0, vdd, PERIOD, FIRST_RISE)
    lines += lane_deck.clock("ck531", 0, vdd, PERIOD / 2, FIRST_RISE + CK531_PHASE)
    lines += lane_deck.clock("ck1g", 0, vdd, PERIOD / 4, FIRST_RISE + CK1G_PHASE)
    lines.append("")

    lines.append("* DATA THROUGH KIT BUFFERS")
    for bit in range(32):
        lines.append(f"vdr{bit} dr{bit} 0 {data_source(bit, offsets[lane_of(bit)], vdd)}")
        lines.append(f"Xdbuf{bit} d{bit} dr{bit} bench gnd sg13g2_buf_2")
    lines.append("")

    ports = " ".join(f"d{bit}" for bit in range(32)) + " ck265 ck531 ck1g l0 l1 l2 l3 vdd gnd"
    lines += ["* TREE AND ITS LOADS", f"Xtree {ports} ser_tree"]
    for lane in range(LANES):
        lines += [f"iibn{lane} bench ibn{lane} 100u", f"Xlvl{lane} l{lane} op{lane} on{lane} ibn{lane} vcc vdd gnd lvl_cml"]
    lines.append("")

    # A later run starts from every node of the first run's operating point, the same state, and
    # solves none of its own: seeded by nodesets it still took 15 CPU s of gmin stepping at tt.
    if start is not None:
        lines += [line.replace(".nodeset ", ".ic ", 1) for line in nodesets(start)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved()),
              f"tran 1p {stop_time() * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p" + (" uic" if start is not None else ""),
              "wrdata tree_window.txt " + " ".join(saved()), "echo tree_window_done", ".endc", ".end", ""]
    return "\n".join(lines)


# DECISIONS

def expected_bit(lane, slot):
    word = WORD_A if slot < SLOTS_A else WORD_B
    return bits_of(word, 32)[lane + LANES * (slot % SLOTS_A)]


def only_crossing(time, wave, level, start, stop, what):
    found = evaluate.crossings(time, wave, level)
    found = found[(found > start) & (found < stop)]
    if found.size != 1:
        raise WindowError(f"{what}: {found.size} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                          "expected one")
    return float(found[0])


def decide(wave, vdd):
    """Bit errors and the pin times of the data change of each lane, against the ck265 rise at the tree's pin."""
    time = wave["time"]
    level = vdd / 2
    boundary = FIRST_RISE + PERIOD
    edge = only_crossing(time, wave["v(ck265)"], level, boundary - PERIOD / 4, boundary + PERIOD / 4, "ck265")

    # BIT SLOTS
    # Every ck1g edge starts a bit on each lane. The delay from those edges to the lane's crossings
    # is taken as the median over the run, and each bit is decided half a bit after it.
    clock = evaluate.crossings(time, wave["v(ck1g)"], level)
    clock = clock[clock > FIRST_RISE + CK1G_PHASE - HALF_BIT / 2]
    if clock.size < SLOTS_A + SLOTS_B:
        raise WindowError(f"{clock.size} ck1g edges after the first ck265 rise, expected {SLOTS_A + SLOTS_B}")
    delays = []
    for lane in range(LANES):
        moves = evaluate.crossings(time, wave[f"v(l{lane})"], level)
        moves = moves[moves > clock[0]]
        before = clock[np.searchsorted(clock, moves) - 1]
        delays.extend(moves - before)
    delays = np.asarray(delays)
    if delays.size < LANES or np.any(delays >= HALF_BIT):
        raise WindowError(f"{delays.size} lane crossings, the latest {np.max(delays, initial=0) * 1e12:.0f} ps after "
                          "a ck1g edge")
    samples = clock[:SLOTS_A + SLOTS_B] + float(np.median(delays)) + HALF_BIT / 2
    if samples[-1] > time[-1]:
        raise WindowError(f"the last bit is decided at {samples[-1] * 1e9:.3f} ns, after the run's end")

    lanes = {}
    for lane in range(LANES):
        got = sample(time, wave[f"v(l{lane})"], samples) > level
        errors = sum(int(got[slot]) != expected_bit(lane, slot) for slot in range(SLOTS_A + SLOTS_B))
        changes = [only_crossing(time, wave[f"v(d{bit})"], level, boundary - PERIOD * 0.75, boundary + PERIOD / 2,
                                 f"d{bit}") - edge for bit in range(lane, 32, LANES)]
        lanes[lane] = {"errors": errors, "first_s": min(changes), "last_s": max(changes)}
    return lanes


def probe(env, folder, offsets, number, start):
    text = run_ngspice(deck(env, offsets, start), folder, f"tree_window_{number}")
    if "tree_window_done" not in text:
        raise WindowError(f"tree window run {number} ended early, see {folder}")
    try:
        wave = read_wrdata(folder / "tree_window.txt", ["time"] + saved())
    except ValueError as error:
        raise WindowError(str(error)) from error
    return decide(wave, env["vdd"]), text


# SEARCH

def points(bracket, count):
    good, bad = bracket
    return [good + (bad - good) * (index + 1) / (count + 1) for index in range(count)]


def narrow(side, bracket, tried, results):
    """The bracket after one run, from the offsets tried (inner first) and each lane's result."""
    good, bad = bracket
    passed = [result["errors"] == 0 for result in results]
    if any(passed[index] and not passed[index - 1] for index in range(1, len(passed))):
        raise WindowError(f"{side} edge: errors at {tried[passed.index(False)] * 1e9:.3f} ns but none further out")
    count = passed.count(True)
    if count:
        good = tried[count - 1]
    if count < len(passed):
        bad = tried[count]
    return good, bad


def search(run, runs=RUNS):
    """Earliest and latest source offset with no bit error, with the pin times of those runs.

    run takes {lane: offset} and returns {lane: {"errors", "first_s", "last_s"}}.
    """
    brackets = {"early": EARLY_BRACKET, "late": LATE_BRACKET}
    lanes = {"early": EARLY_LANES, "late": LATE_LANES}
    best = {"early": None, "late": None}
    failed = {"early": False, "late": False}
    for _ in range(runs):
        tried = {side: points(brackets[side], len(lanes[side])) for side in brackets}
        offsets = {lane: offset for side in brackets for lane, offset in zip(lanes[side], tried[side])}
        results = run(offsets)
        for side in brackets:
            outcome = [results[lane] for lane in lanes[side]]
            good, bad = narrow(side, brackets[side], tried[side], outcome)
            if good != brackets[side][0]:
                best[side] = outcome[tried[side].index(good)]
            if bad != brackets[side][1]:
                failed[side] = True
            brackets[side] = (good, bad)

    for side, (inner, outer) in (("early", EARLY_BRACKET), ("late", LATE_BRACKET)):
        if best[side] is None:
            raise WindowError(f"{side} edge: every change from {inner * 1e9:.3f} ns outward gave bit errors")
        if not failed[side]:
            raise WindowError(f"{side} edge: no bit error out to {outer * 1e9:.3f} ns, so the window is not closed")

    # A probe changes its bits over the kit buffers' spread, so the early edge is its latest bit and
    # the late edge its earliest.
    return {"tree_window_early_ns": best["early"]["last_s"] * 1e9, "tree_window_late_ns": best["late"]["first_s"] * 1e9,
            "tree_window_step_ns": max(abs(bracket[1] - bracket[0]) for bracket in brackets.values()) * 1e9}


def scan(env, folder):
    folder = run_folder(folder)
    state = {"start": None, "runs": 0}

    # The first run solves its own operating point, with word A on d and the clocks low, and every
    # later run starts from it.
    def run(offsets):
        lanes, text = probe(env, folder, offsets, state["runs"], state["start"])
        if state["start"] is None:
            state["start"] = initial_solution(text)
        state["runs"] += 1
        return lanes

    return search(run)


def measure(env, folder):
    result = scan(env, folder)
    return {key: result[key] for key in ("tree_window_early_ns", "tree_window_late_ns")}


def main():
    env = environment()
    before = child_cpu_seconds()
    folder = run_folder(env["dir"] / "tree_window")
    result = scan(env, folder)
    for key, value in result.items():
        print(f"{key} = {value:.3f}")
    print(f"tree_window_cpu_s = {child_cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        print(f"tree window failed: {error}", file=sys.stderr)
        sys.exit(1)
