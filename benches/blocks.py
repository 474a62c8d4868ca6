import argparse
import json
import resource
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from benches import (dacs, dcc_trim, fit, mission, monitor, output_path, selftest, selftest_transistor, training,
                     tree_window)
from benches.sim import environment, run_folder
from model import assumptions, eye

# TRAINING CASES
# Errors on both clocks at once, unequal, up to 15 ps. The registers hold a low modulation code and
# the lane's tap with the bias on, so every case starts from a state that training must force away.
INJECTED_PS = ((0.0, 15.0), (15.0, -15.0), (-15.0, 15.0), (15.0, 15.0), (-15.0, -15.0), (-15.0, -7.0),
               (7.0, -15.0), (-7.0, 0.0))
LOW_MOD = 2
BIAS_CODE = output_path.BIAS_CODE

# The mismatch samples run no output path, so there is no pulse to choose a tap from. Their
# registers hold the largest tap instead.
MISMATCH_TAP = 7

MISMATCH_ROWS = ["dcc_residual_ps", "dcc_max_step_ps", "imod_rising_steps", "ibias_rising_steps",
                 "deemph_rising_steps", "comparator_offset_mv"]


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage)


class Clock:
    """CPU seconds of each part of the stage, self and children together."""

    def __init__(self, figures):
        self.figures = figures
        self.last = cpu_seconds()

    def lap(self, name):
        now = cpu_seconds()
        self.figures[f"cpu_{name}_s"] = now - self.last
        self.last = now


def part_folder(folder, name):
    return run_folder(folder / name)


def training_cases(mod, tap, untrimmed):
    # The lane's case carries the duty error of the corrected clocks at code 16, so its codes
    # correct the cells themselves and not only the trim curve about the middle.
    lane = {"i_ps": untrimmed["i"], "q_ps": untrimmed["q"], "mod": mod, "tap": tap, "bias_on": True,
            "bias": BIAS_CODE}
    residual = [{"i_ps": i_ps, "q_ps": q_ps, "mod": LOW_MOD, "tap": tap, "bias_on": True, "bias": BIAS_CODE}
                for i_ps, q_ps in INJECTED_PS]
    return [lane] + residual


def selftest_case(untrimmed, codes):
    # Mission registers with the lane's trained codes under the dcc override and the bias on, so the
    # sequencer must force tap 0 and the bias off for every code.
    return {"name": "scan", "codes": list(range(selftest.CODES)), "i_ps": untrimmed["i"],
            "q_ps": untrimmed["q"], "tap": codes["tap"], "bias_on": True, "bias": BIAS_CODE,
            "dcc": [codes["dcci"], codes["dccq"]]}


def dac_figures(laws):
    figures = {}
    for name, count in (("imod", 16), ("ibias", 16)):
        values = laws[f"{name}_ma"]
        figures[f"{name}_code0_ma"] = values[0]
        figures[f"{name}_code{count - 1}_ma"] = values[-1]
    figures["deemph_code0_db"] = laws["deemph_db"][0]
    figures["deemph_code7_db"] = laws["deemph_db"][7]
    for name in ("imod", "ibias", "deemph"):
        figures[f"{name}_rising_steps"] = laws[f"{name}_rising_steps"]
        figures[f"{name}_residual_lsb"] = laws[f"{name}_residual_lsb"]
    figures["tail_hold_us"] = laws["tail_hold_us"]
    figures["tail_settle_ns"] = laws["tail_settle_ns"]
    figures["bias_enable_settle_ns"] = laws["bias_enable_settle_ns"]
    return figures


def monitor_figures(watch):
    return {"comparator_offset_mv": watch["offset_v"] * 1e3, "threshold_sense_ok": watch["sense_ok"],
            "step_decided_next": watch["step_decided_next"], "rc_settle_words": watch["rc_settle_words"],
            "latency_words": watch["latency_words"], "rc_gain": watch["rc_gain"],
            "rc_tau_slow_ns": watch["rc_tau_s"][0] * 1e9, "rc_tau_fast_ns": watch["rc_tau_s"][1] * 1e9,
            "threshold_code0_mv": watch["threshold_v"][0] * 1e3,
            "threshold_code63_mv": watch["threshold_v"][63] * 1e3,
            "threshold_step_ratio_min": watch["threshold_step_ratio_min"],
            "threshold_step_ratio_max": watch["threshold_step_ratio_max"]}


def check_monitor(watch):
    """The loop cannot train on a monitor with the wrong sense or a late decision, so neither is a figure."""
    if watch["sense_ok"] != 1:
        raise ValueError("cmp does not rise with the average of outp - outn above the threshold")
    if watch["step_decided_next"] != 1:
        raise ValueError("a threshold step is not decided at the next decision")


def training_figures(outcome, count):
    cases = outcome["cases"]
    if len(cases) != count:
        raise training.TrainingError(f"training gave {len(cases)} results for {count} cases")
    residual = cases[1:]
    worst = max(max(abs(case["residual_i_ps"]), abs(case["residual_q_ps"])) for case in residual)
    return {"dcc_residual_ps": worst, "training_flagged_cases": sum(1 for case in residual if case["flags"]),
            "lane_residual_i_ps": cases[0]["residual_i_ps"], "lane_residual_q_ps": cases[0]["residual_q_ps"]}


# PARTS
# Each part runs in its own folder, reads what the parts before it left in the state and returns
# its figures. A part named on the command line runs after the parts it needs, so a fault bench
# can rerun one part alone.

@dataclass(frozen=True)
class Part:
    name: str
    folder: str
    run: Callable
    rows: tuple = ()
    needs: tuple = ()


def dac_laws(env, folder, state):
    # The pad law's code is where the output path is first run. The mission part moves the code to the
    # switched current of the eye run once the tap is known.
    laws = dacs.sweep(env, folder)
    mod = fit.mission_code(laws["imod_ma"])
    state.update(laws=laws, mod=mod)
    return dict(dac_figures(laws), imod_pad_law_ma=laws["imod_ma"][mod], mod_code_pad_law=mod, mod_code=mod)


def trim_cpu(trim):
    return {f"dcc_cpu_{stage}_s": seconds for stage, seconds in trim.get("cpu_s", {}).items()}


def duty_trim(env, folder, state):
    trim = dcc_trim.sweep(env, folder)
    state["trim"] = trim
    figures = {f"dcc_{key}": trim[key] for key in ("reach_low_ps", "reach_high_ps", "max_step_ps")}
    figures.update({f"dcc_untrimmed_{name}_ps": trim["untrimmed_ps"][name] for name in ("i", "q")})
    for name in ("i", "q"):
        figures[f"dcc_max_step_{name}_code"], figures[f"dcc_max_step_{name}_ps"] = trim["largest_step"][name]
    figures["dcc_settle_max_ps"] = max(max(trim["residual_ps"][name]) for name in ("i", "q"))
    figures["dcc_trim_runs"] = trim["runs"]
    figures.update(trim_cpu(trim))
    return figures


def lane_trim(env, folder, state):
    trim = dcc_trim.sweep(env, folder, lane=True)
    state["trim"] = trim
    return dict({f"dcc_untrimmed_{name}_ps": trim["untrimmed_ps"][name] for name in ("i", "q")}, **trim_cpu(trim))


def monitor_part(env, folder, state):
    watch = monitor.measure(env, folder, mismatch=state["mismatch"])
    figures = monitor_figures(watch)
    check_monitor(watch)
    state["watch"] = watch
    return figures


def pad_levels(env, folder, state):
    states, step = output_path.settle(env, folder, state["mod"])
    levels = output_path.pad_levels(states)
    state.update(states=states, levels=levels, levels_mod=state["mod"])
    return {"settle_step_ns": step * 1e9, "pad_one_mv": levels["one"] * 1e3, "pad_zero_mv": levels["zero"] * 1e3,
            "pad_bias_shift_mv": (levels["zero_bias"] - levels["zero"]) * 1e3}


def duty_plant(env, folder, state):
    plant = fit.plant(state["laws"], state["trim"], state["watch"], state["levels"], state["levels_mod"])
    (folder / "plant.json").write_text(json.dumps(plant, indent=1) + "\n")
    state["plant"] = plant
    return {}


def return_loss(env, folder, state):
    loss = output_path.return_loss(env, folder, state["levels_mod"], state["states"])
    return {"return_loss_db": loss["return_loss_db"], "return_loss_6g4_db": loss["return_loss_6g4_db"]}


def save_pulses(folder, pulses):
    np.savez(folder.parent / "pulses.npz", dt_s=pulses["dt_s"], main_v=pulses["main_v"], tap_v=pulses["tap_v"])


def pulse_responses(env, folder, state):
    pulses, figures = output_path.pulses(env, folder, state["mod"], state["states"])
    save_pulses(folder, pulses)
    state.update(pulses=pulses, tap=eye.choose_tap(pulses))
    return figures


def mission_code(env, folder, state):
    """The code whose switched current is nearest 12 mA in short runs of the output path with the
    lane's tap, bias and load, each started as the lane's eye run starts.

    When the code moves, the pulses are run again at the new code, so the eye model and the error
    rate see the current that the lane runs with, and the tap they give must stay the same.
    """
    candidate, tap = state["mod"], state["tap"]
    code, readings = mission.measure_code(env, folder, candidate, tap, state["states"])
    figures = {f"imod_eye_code{value:02d}_ma": reading for value, reading in readings.items()}
    figures.update(mod_code=code, imod_mission_ma=readings[code], mission_runs=len(readings))
    state["mod"] = code
    if code != candidate:
        pulses, pulse_figures = output_path.pulses(env, folder, code, state["states"])
        moved = eye.choose_tap(pulses)
        if moved != tap:
            raise ValueError(f"the tap code moves from {tap} to {moved} with the modulation code {candidate} to {code}")
        save_pulses(folder, pulses)
        state["pulses"] = pulses
        figures.update(pulse_figures)
    return figures


def eye_model(env, folder, state):
    pulses, tap = state["pulses"], state["tap"]
    statistical = eye.statistical_eye(pulses, tap, noise_rms_v=assumptions.noise_rms_v(env["corner"]))
    return {"model_eye_height_mv": statistical.height * 1e3, "model_eye_width_ui": statistical.width,
            "model_prbs_eye_height_mv": eye.model_eye(pulses, tap).height * 1e3}


def error_rate(env, folder, state):
    """Statistical error rate with the lane's residual duty error after training as deterministic jitter."""
    jitter = eye.duty_jitter_s(state["lane_residual_ps"]["i"], state["lane_residual_ps"]["q"])
    rate = eye.error_rate(state["pulses"], state["tap"], jitter, assumptions.JITTER_RMS_S,
                          assumptions.noise_rms_v(env["corner"]))
    return eye.error_rate_figures(rate)


def data_window(env, folder, state):
    return tree_window.measure(env, folder)


def lane_codes(state, lane):
    if lane["flags"]:
        raise training.TrainingError(f"training with the lane's registers raised {', '.join(lane['flags'])}")
    state["codes"] = {"mod": state["mod"], "tap": state["tap"], "dcci": lane["dcci"], "dccq": lane["dccq"]}
    return {f"{name}_code": value for name, value in state["codes"].items()}


def duty_training(env, folder, state):
    cases = training_cases(state["mod"], state["tap"], state["trim"]["untrimmed_ps"])
    outcome = training.train(state["plant"], folder, cases)
    figures = training_figures(outcome, len(cases))
    figures.update(lane_codes(state, outcome["cases"][0]))
    state["lane_residual_ps"] = {"i": figures["lane_residual_i_ps"], "q": figures["lane_residual_q_ps"]}
    return figures


def lane_training(env, folder, state):
    """The lane's own case alone: the codes that the lane runs with."""
    cases = training_cases(state["mod"], state["tap"], state["trim"]["untrimmed_ps"])[:1]
    outcome = training.train(state["plant"], folder, cases)
    if len(outcome["cases"]) != 1:
        raise training.TrainingError(f"training gave {len(outcome['cases'])} results for the lane's case")
    lane = outcome["cases"][0]
    figures = {"lane_residual_i_ps": lane["residual_i_ps"], "lane_residual_q_ps": lane["residual_q_ps"]}
    figures.update(lane_codes(state, lane))
    return figures


def self_test(env, folder, state):
    case = selftest_case(state["trim"]["untrimmed_ps"], state["codes"])
    results = training.self_test(state["plant"], folder, [case])
    figures = selftest.figures(results[0], state["plant"])
    state.update(selftest_case=case, selftest_scan=results[0], selftest_model_error=figures["selftest_error_lsb"])
    return figures


def transistor_self_test(env, folder, state):
    """Codes 0 and 13 read on transistors; selftest_error_lsb becomes the worse of both checks."""
    return selftest_transistor.stage(env, folder, state["states"], state["plant"], state["selftest_case"],
                                     state["selftest_scan"], state["selftest_model_error"])


DAC_ROWS = ("imod_code0_ma", "imod_code15_ma", "imod_rising_steps", "ibias_code0_ma", "ibias_code15_ma",
            "ibias_rising_steps", "deemph_code0_db", "deemph_code7_db", "deemph_rising_steps")
TRIM_ROWS = ("dcc_reach_low_ps", "dcc_reach_high_ps", "dcc_max_step_ps")

PARTS = [
    Part("dacs", "dacs", dac_laws, DAC_ROWS),
    Part("dcc_trim", "dcc_trim", duty_trim, TRIM_ROWS),
    Part("lane_trim", "dcc_trim", lane_trim),
    Part("monitor", "monitor", monitor_part, ("comparator_offset_mv",)),
    Part("pad_levels", "output_path", pad_levels, needs=("dacs",)),
    Part("plant", ".", duty_plant, needs=("dacs", "dcc_trim", "monitor", "pad_levels")),
    Part("lane_plant", ".", duty_plant, needs=("dacs", "lane_trim", "monitor", "pad_levels")),
    Part("return_loss", "output_path", return_loss, ("return_loss_db", "return_loss_6g4_db"), ("pad_levels",)),
    Part("pulses", "output_path", pulse_responses, needs=("pad_levels",)),
    Part("mission", "mission", mission_code, needs=("pulses",)),
    Part("eye_model", "eye_model", eye_model, needs=("mission",)),
    Part("training", "training", duty_training, ("dcc_residual_ps",), ("plant",)),
    Part("error_rate", "eye_model", error_rate, ("ber_log10",), ("mission", "training")),
    Part("tree_window", "tree_window", data_window, ("tree_window_early_ns", "tree_window_late_ns")),
    Part("lane_training", "training", lane_training, needs=("lane_plant", "mission")),
    Part("selftest", "selftest", self_test, needs=("training",)),
    Part("selftest_transistor", "selftest_transistor", transistor_self_test, ("selftest_error_lsb",),
         ("selftest",)),
]
PART = {part.name: part for part in PARTS}

# SELECTIONS
# The blocks bench runs every part but the lane's training. The lane runs only what gives its codes
# and the pulses of its model comparison, and a mismatch sample only what its rows need.
BLOCKS = ("dacs", "dcc_trim", "monitor", "pad_levels", "plant", "return_loss", "pulses", "mission", "eye_model",
          "training", "error_rate", "selftest", "selftest_transistor", "tree_window")
MISMATCH = ("dacs", "dcc_trim", "monitor", "pad_levels", "plant", "training")
LANE = ("dacs", "lane_trim", "monitor", "pad_levels", "lane_plant", "pulses", "mission", "lane_training")


def with_needs(names):
    """The named parts and every part they need, each once, in the order of PARTS."""
    unknown = [name for name in names if name not in PART]
    if unknown:
        raise ValueError(f"no part {', '.join(unknown)}")
    chosen = set()
    pending = list(names)
    while pending:
        name = pending.pop()
        if name not in chosen:
            chosen.add(name)
            pending += PART[name].needs
    return tuple(part.name for part in PARTS if part.name in chosen)


def check_selection(names):
    seen = set()
    for name in names:
        if name not in PART:
            raise ValueError(f"no part {name}")
        missing = [need for need in PART[name].needs if need not in seen]
        if missing:
            raise ValueError(f"part {name} runs before {', '.join(missing)}")
        seen.add(name)


def rows_of(names):
    return [row for name in names for row in PART[name].rows]


BLOCK_ROWS = rows_of(BLOCKS)


def stage(env, folder, names=BLOCKS, mismatch=False):
    """Runs the parts in order in folder; each part's CPU seconds go into the figures as cpu_NAME_s."""
    check_selection(names)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    state = {"mismatch": mismatch, "tap": MISMATCH_TAP}
    figures = {}
    clock = Clock(figures)
    for name in names:
        part = PART[name]
        figures.update(part.run(env, part_folder(folder, part.folder), state))
        clock.lap(name)
    return {"figures": figures, "plant": state.get("plant"), "pulses": state.get("pulses"),
            "codes": state.get("codes")}


def line(name, value):
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    return f"{name} = {value:.4f}"


def report(figures, rows):
    missing = [name for name in rows if name not in figures]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    lines = [line(name, figures[name]) for name in rows]
    lines += [line(name, figures[name]) for name in sorted(figures) if name not in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs, model fit and training at one corner")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--mismatch", action="store_true",
                        help="mismatch sample: no return loss, pulses, eye model or self-test")
    choice.add_argument("--part", action="append", choices=[part.name for part in PARTS],
                        help="only this part and the parts it needs; may be given more than once")
    args = parser.parse_args(argv)

    if args.part:
        names = with_needs(args.part)
        rows = rows_of(args.part)
    else:
        names = MISMATCH if args.mismatch else BLOCKS
        rows = MISMATCH_ROWS if args.mismatch else BLOCK_ROWS

    env = environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    result = stage(env, folder, names, mismatch=args.mismatch)
    lines = report(result["figures"], rows)
    lines.append(line("blocks_cpu_s", cpu_seconds()))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        print(f"blocks failed: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
