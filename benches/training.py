import json
import os
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sync_bit", "prbs7_gen", "prbs7_check", "serial_2to1", "regbank", "bringup_seq", "trip_search", "duty_loop",
       "selftest", "tx_logic"]
TOP = "tx_logic_tb"
TEST_MODULE = "tb.test_tx_logic"
SEED = 1

# FLAGS REGISTER
FLAG_NAMES = ["i_rail", "i_saturated", "q_rail", "q_saturated", "train_timeout", "supply_timeout"]


class TrainingError(RuntimeError):
    pass


# SIMULATION
def build(folder):
    """Compiles the RTL for Icarus in folder/sim_build; a missing tool or a compile error raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrainingError(f"{tool} not found on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise TrainingError(f"cocotb is not installed: {error}") from error

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "tb" / f"{TOP}.sv"]
        runner.build(sources=sources, hdl_toplevel=TOP,
                     build_dir=folder / "sim_build", timescale=("1ps", "1ps"), always=True,
                     log_file=folder / "build.log")
    except Exception as error:
        raise TrainingError(f"RTL does not compile, see {folder / 'build.log'}: {error}") from error
    return runner


def run_tests(runner, folder, tests, env=None, name="tests"):
    """Runs cocotb tests of tb/test_tx_logic.py in folder; returns {test name: passed}.

    The JUnit results go to folder/NAME.xml and the simulator log to folder/NAME.log.
    """
    folder = Path(folder).resolve()
    results = folder / f"{name}.xml"
    log = folder / f"{name}.log"
    results.unlink(missing_ok=True)
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, testcase=list(tests), seed=SEED,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    extra_env={"PYTHONPATH": path, "PYTHONDONTWRITEBYTECODE": "1", **(env or {})}, log_file=log)
    except Exception as error:
        raise TrainingError(f"simulation did not run, see {log}: {error}") from error
    outcome = parse_results(results)
    missing = sorted(set(tests) - set(outcome))
    if missing:
        raise TrainingError(f"no result for {', '.join(missing)} in {results}")
    return outcome


def parse_results(path):
    """{test name: passed} from a cocotb JUnit file; a missing or unreadable file raises."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise TrainingError(f"cannot read test results {path}: {error}") from error
    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise TrainingError(f"test case without a name in {path}")
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcome[name] = not failed and outcome.get(name, True)
    if not outcome:
        raise TrainingError(f"no test case in {path}")
    return outcome


# TRAINING AND SELF-TEST RUNS
def run_cases(plant, folder, cases, runner=None, kind="training", tag=None):
    """Runs the training or self-test cases on the plant; returns the raw result of each case.

    The cocotb test is KIND_cases. Its files are folder/TAG_plant.json, TAG_cases.json and
    TAG_results.json, and its log folder/TAG.log, with TAG the kind unless given.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tag = tag or kind
    files = {name: folder / f"{tag}_{name}.json" for name in ("plant", "cases", "results")}
    files["plant"].write_text(json.dumps(plant, indent=1) + "\n")
    files["cases"].write_text(json.dumps(cases, indent=1) + "\n")
    files["results"].unlink(missing_ok=True)

    runner = runner or build(folder)
    env = {f"{kind}_{name}".upper(): str(path) for name, path in files.items()}
    run_tests(runner, folder, [f"{kind}_cases"], env, name=tag)
    return read_results(files["results"], len(cases), RESULT_KEYS[kind])


RESULT_KEYS = {
    "training": {"dcci", "dccq", "flags", "residual_i_ps", "residual_q_ps", "error"},
    "selftest": {"codes", "readings", "forced_ok", "error"},
}


def read_results(path, count, keys=RESULT_KEYS["training"]):
    """Results written by a cases test, one a case; a missing or short file raises."""
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TrainingError(f"cannot read results {path}: {error}") from error
    if not isinstance(results, list) or len(results) != count:
        raise TrainingError(f"{path} holds no result for each of the {count} cases")
    for index, result in enumerate(results):
        if not isinstance(result, dict):
            raise TrainingError(f"result {index} of {path} is not a record")
        if keys - set(result):
            raise TrainingError(f"result {index} of {path} lacks {', '.join(sorted(keys - set(result)))}")
    return results


def flag_names(flags):
    if isinstance(flags, bool) or not isinstance(flags, int) or not 0 <= flags < 256:
        raise TrainingError(f"flags register value {flags!r} is not a byte")
    return [name for bit, name in enumerate(FLAG_NAMES) if flags >> bit & 1]


def summarise(results):
    """Per-case codes, flags and residuals, and the worst residual over every case and both clocks."""
    cases = []
    for index, result in enumerate(results):
        if result["error"]:
            raise TrainingError(f"training case {index}: {result['error']}")
        case = {"dcci": result["dcci"], "dccq": result["dccq"], "flags": flag_names(result["flags"]),
                "residual_i_ps": float(result["residual_i_ps"]), "residual_q_ps": float(result["residual_q_ps"]),
                "trace": result.get("trace")}
        cases.append(case)
    if not cases:
        raise TrainingError("no training case was run")
    worst = max(max(abs(case["residual_i_ps"]), abs(case["residual_q_ps"])) for case in cases)
    return {"cases": cases, "residual_ps": worst}


def train(plant, folder, cases):
    """Runs the logic on the duty plant (params dict of model.duty) for each case in folder."""
    return summarise(run_cases(plant, folder, cases))


def self_test(plant, folder, cases):
    """Runs the self-test cases on the duty plant in folder; returns the raw result of each case."""
    return run_cases(plant, folder, cases, kind="selftest")
