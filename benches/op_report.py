import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Expanded instance lines as ngspice's 'listing e' prints them: PSP devices are OSDI 'n' instances,
# the HBTs are VBIC 'q' instances with substrate and thermal nodes after the emitter.
MOS_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+\.nsg13_lv_([np])mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
HBT_LINE = re.compile(r"^\s*\d+\s*:\s*(q\.\S+\.qnpn13g2(v?))\s+(\S+)\s+(\S+)\s+(\S+)\s")


# An HBT below this Vbe carries a few uA per Nx at most, too little for a Vce limit (an idle tap
# pair or the off side of a latch).
CONDUCTING_VBE = 0.75


@dataclass
class Device:
    name: str
    kind: str
    nodes: tuple


def read_devices(path):
    devices = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = MOS_LINE.match(line)
        if match:
            kind = "lv_nmos" if match.group(2) == "n" else "lv_pmos"
            devices.append(Device(match.group(1), kind, match.group(3, 4, 5, 6)))
            continue
        match = HBT_LINE.match(line)
        if match:
            kind = "npn13g2v" if match.group(2) else "npn13g2"
            devices.append(Device(match.group(1), kind, match.group(3, 4, 5)))
    if not devices:
        raise ValueError(f"no sg13_lv or npn13G2 instance in {path}")
    return devices


def read_voltages(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path} holds no operating point")
    names = lines[0].split()
    values = lines[1].split()
    if len(names) != len(values):
        raise ValueError(f"{path}: {len(names)} names against {len(values)} values")
    voltages = {}
    for name, value in zip(names, values):
        number = float(value)
        if not np.isfinite(number):
            raise ValueError(f"{path}: {name} is {value}")
        voltages[name.lower()] = number
    voltages["0"] = 0.0
    voltages["gnd"] = 0.0
    return voltages


def node_voltage(voltages, node):
    key = node.lower()
    if key not in voltages:
        raise ValueError(f"no operating point for node {node}")
    return voltages[key]


def inside(devices, instance):
    chosen = [device for device in devices if device.name.split(".")[1] == instance]
    if not chosen:
        raise ValueError(f"no device inside instance {instance}")
    return chosen


def report(devices, voltages):
    worst_lv = (None, -1.0)
    vce_low = (None, np.inf)
    vce_high = (None, -np.inf)
    vbe_high = (None, -np.inf)
    cascode_high = (None, -np.inf)
    for device in devices:
        levels = [node_voltage(voltages, node) for node in device.nodes]
        if device.kind.startswith("lv"):
            spread = max(levels) - min(levels)
            if spread > worst_lv[1]:
                worst_lv = (device.name, spread)
            continue
        collector, base, emitter = levels
        vce = collector - emitter
        if base - emitter < CONDUCTING_VBE:
            continue
        if device.kind == "npn13g2v":
            if vce > cascode_high[1]:
                cascode_high = (device.name, vce)
            continue
        if vce < vce_low[1]:
            vce_low = (device.name, vce)
        if vce > vce_high[1]:
            vce_high = (device.name, vce)
        if base - emitter > vbe_high[1]:
            vbe_high = (device.name, base - emitter)
    return {"lv_max_terminal_v": worst_lv, "npn_vce_min_v": vce_low, "npn_vce_max_v": vce_high,
            "npn_vbe_max_v": vbe_high, "npnv_vce_max_v": cascode_high}


def table(devices, voltages):
    rows = []
    for device in devices:
        levels = [node_voltage(voltages, node) for node in device.nodes]
        if device.kind.startswith("lv"):
            rows.append(f"{device.name} {device.kind} max_terminal_v={max(levels) - min(levels):.4f}")
        else:
            rows.append(f"{device.name} {device.kind} vce={levels[0] - levels[2]:.4f} "
                        f"vbe={levels[1] - levels[2]:.4f}")
    return rows
