import os
import re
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
