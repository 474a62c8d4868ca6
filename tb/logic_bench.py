import json
import os
import sys
import tempfile
from pathlib import Path

from benches import training
from model.duty import NOMINAL

ROOT = Path(__file__).resolve().parent.parent
RESIDUAL_LIMIT_PS = 3.0
TESTS = ["reset_outputs", "registers", "serial_order", "prbs_loop", "supply_sequence", "training_abort"]


# TRAINING CASES
def case(name, i_ps, q_ps, mod=13, tap=0, bias_on=False, bias=0, expect=(), **extra):
    return {"name": name, "i_ps": i_ps, "q_ps": q_ps, "mod": mod, "tap": tap, "bias_on": bias_on,
            "bias": bias, "expect": list(expect), **extra}


CASES = [
    case("q only, register tap 3, modulation code 2", 0.0, 15.0, mod=2, tap=3),
    case("opposite errors", 15.0, -15.0),
    case("opposite errors swapped, register tap 7, modulation code 1", -15.0, 15.0, mod=1, tap=7),
    case("equal errors, modulation code 0", 15.0, 15.0, mod=0, tap=5),
    case("unequal negative errors", -15.0, -7.0, tap=3),
    case("comparator offset +15 mV", 15.0, -15.0, offset_v=0.015),
    case("comparator offset -15 mV", -15.0, 15.0, offset_v=-0.015, tap=2),
    case("comparator offset +15 mV, both errors negative", -15.0, -15.0, offset_v=0.015),
    case("comparator offset -15 mV, both errors positive", 15.0, 15.0, offset_v=-0.015),
    case("comparator stuck at 0", 10.0, -10.0, stuck=0, expect=["i_rail", "q_rail"]),
    case("comparator stuck at 1", 10.0, -10.0, stuck=1, expect=["i_rail", "q_rail"]),
    case("retrain with bias on", 10.0, -5.0, tap=3, bias_on=True, bias=15, retrain=True),
    case("i beyond the trim reach", 25.0, 0.0, expect=["i_saturated"]),
    case("q beyond the trim reach", 0.0, -25.0, tap=4, expect=["q_saturated"]),
    case("both clocks near the end of the trim", 17.0, 17.0),
    case("both clocks beyond the trim reach", 25.0, 25.0, expect=["i_saturated", "q_saturated"]),
]


def judge(case, result):
    """Misses of one training case against what it expects."""
    if result.get("error"):
        return [result["error"]]
    misses = []
    flags = training.flag_names(result["flags"])
    if flags != case["expect"]:
        misses.append(f"flags {flags or 'none'}, expected {case['expect'] or 'none'}")
    expected = {name[0] for name in case["expect"]}
    for clock in "iq":
        code = result[f"dcc{clock}"]
        residual = result[f"residual_{clock}_ps"]
        if clock in expected and code != 16:
            misses.append(f"dcc{clock} {code} after a failed training, not 16")
        if clock not in expected and abs(residual) > RESIDUAL_LIMIT_PS:
            misses.append(f"{clock} residual {residual:+.2f} ps")
    if result["outputs"] != result["registers"]:
        misses.append(f"slice codes {result['outputs']} after training, registers {result['registers']}")
    return misses


# BENCH
def run(folder):
    """Runs every logic test and training case in folder; returns (misses by case, unknown outputs)."""
    runner = training.build(folder)
    outcome = training.run_tests(runner, folder, TESTS)
    misses = {name: [] if passed else [f"failed, see {folder / 'tests.log'}"] for name, passed in outcome.items()}

    try:
        unknown = json.loads((folder / "reset_outputs.json").read_text())["reset_unknown_outputs"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise training.TrainingError(f"reset test wrote no count: {error}") from error

    results = training.run_cases(NOMINAL, folder, CASES, runner)
    for case, result in zip(CASES, results):
        misses[case["name"]] = judge(case, result)
        residuals = [result.get(f"residual_{clock}_ps") for clock in "iq"]
        codes = f"dcci {result.get('dcci')}, dccq {result.get('dccq')}"
        if None not in residuals:
            codes += f", residual {residuals[0]:+.2f} / {residuals[1]:+.2f} ps"
        print(f"{case['name']}: {codes}")
    return misses, unknown


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="logic_bench_", dir=base)).resolve()
    try:
        misses, unknown = run(folder)
    except training.TrainingError as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    for name, reasons in misses.items():
        print(f"{'pass' if not reasons else 'MISS'}: {name}{': ' if reasons else ''}{'; '.join(reasons)}")
    print(f"failures = {sum(1 for reasons in misses.values() if reasons)}")
    print(f"cases = {len(misses)}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
