import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# POWER-UP
# Every source ramps from zero, vdd and its signals first and vcc after. A source whose value is
# above VCC_SIGNAL, or names vcc, belongs to vcc.
VDD_RAMP = 1e-6
VCC_RAMP = 2e-6
VCC_SIGNAL = 1.5


class SimError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
    }


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def includes(env):
    lines = [
        f".include {env['header']}",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {env['netlist']}",
    ]
    return "\n".join(lines)


def run_folder(folder):
    """Makes a run folder with the kit's .spiceinit, which loads the OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment_vars = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment_vars)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    fatal = [line for line in text.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line
             or "timestep too small" in line.lower()]
    if fatal:
        raise SimError(f"ngspice reported a failure in {path}: {fatal[0].strip()}")
    return text


def pwl(times, levels):
    points = []
    for time, level in zip(times, levels):
        points.append(f"{time * 1e12:.3f}p {level:.4f}")
    return "PWL(" + " ".join(points) + ")"


def powered_up(lines, vdd_ramp=None, vcc_ramp=None):
    # Every source ramps from zero, vdd and its signals first and vcc after, and the clocks and
    # data stay at their first level.
    vdd_ramp = VDD_RAMP if vdd_ramp is None else vdd_ramp
    vcc_ramp = VCC_RAMP if vcc_ramp is None else vcc_ramp
    ramped = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and line[0] in "vi":
            value = words[3]
            if value.startswith("PULSE(") or value.startswith("PWL("):
                value = line.split("(", 1)[1].split()[1 if value.startswith("PWL(") else 0].rstrip(")")
            on_vcc = "vcc" in value or (line[0] == "v" and not value.startswith("{")
                                        and float(value) > VCC_SIGNAL)
            hold = f"{vdd_ramp * 1e9:g}n 0 " if on_vcc else ""
            end = vdd_ramp + vcc_ramp if on_vcc else vdd_ramp
            ramped.append(f"{words[0]} {words[1]} {words[2]} PWL(0 0 {hold}{end * 1e9:g}n {value})")
        else:
            ramped.append(line)
    return ramped


def last_row(path):
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimError(f"{path} holds no data")
    names = lines[0].split()
    values = lines[-1].split()
    if len(names) != len(values):
        raise SimError(f"{path}: last row does not match its header")
    return {name.lower(): float(value) for name, value in zip(names, values)}


def nodesets(voltages):
    lines = []
    for name, value in voltages.items():
        if name in ("0", "gnd", "time") or any(mark in name for mark in "#():"):
            continue
        if not np.isfinite(value):
            raise SimError(f"node {name} is {value} in the starting state")
        lines.append(f".nodeset v({name})={value:.6f}")
    return lines


# RUN RECORDS

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def initial_solution(text):
    # The node table ngspice prints after a transient's own operating point. It holds the
    # circuit nodes and source branches, never a device's internal nodes.
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if not starts:
        raise SimError("no initial transient solution in the log")
    if len(starts) > 1:
        raise SimError(f"{len(starts)} initial transient solutions in the log, expected one")
    voltages = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words:
            if voltages:
                break
            continue
        if words[0] in ("Node", "----") or set(line.strip()) <= set("-"):
            continue
        if len(words) != 2:
            raise SimError(f"unreadable line in the initial transient solution: {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise SimError(f"unreadable value in the initial transient solution: {line.strip()!r}") from None
        if not np.isfinite(value):
            raise SimError(f"node {words[0]} is {words[1]} in the initial transient solution")
        voltages[words[0].lower()] = value
    if not voltages:
        raise SimError("empty initial transient solution in the log")
    voltages["0"] = 0.0
    voltages["gnd"] = 0.0
    return voltages


RUN_STATISTICS = {"accepted_points": "Accepted timepoints", "rejected_points": "Rejected timepoints",
                  "iterations": "Total iterations", "transient_iterations": "Transient iterations",
                  "equations": "Circuit Equations", "analysis_s": "Total analysis time (seconds)",
                  "transient_s": "Transient analysis time"}


def run_statistics(text):
    # Figures of the last 'rusage all' in the log
    values = {}
    for key, label in RUN_STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise SimError(f"no '{label}' in the run statistics")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise SimError(f"unreadable '{label}' in the run statistics: {found[-1]!r}") from None
    return values
