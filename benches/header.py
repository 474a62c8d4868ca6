#!/usr/bin/env python3
"""Write the model header of one corner for a design run outside signoff."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"

PROCESS_LIB = {"tt": "tt", "ss": "ss", "ff": "ff"}

# CROSSED CORNERS
# Design checks outside CI, at crossings that the supply and temperature ranges allow but the locked
# corners do not hold: slow process cold at high supplies, fast process hot at low supplies, and the
# passives at the spread opposite to the MOS and HBT devices at both temperature ends.
CROSSED = {
    "ss_cold_high": {"process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
                     "params": {"vcc": 2.625}},
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs",
                   "params": {"vcc": 2.375}},
    "ss_rbcs_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "wcs",
                     "params": {"vcc": 2.375}},
    "ss_rbcs_hot": {"process": "ss", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "wcs",
                    "params": {"vcc": 2.375}},
    "ff_rwcs_cold": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "bcs",
                     "params": {"vcc": 2.625}},
    "ff_rwcs_hot": {"process": "ff", "vdd": 1.26, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "bcs",
                    "params": {"vcc": 2.625}},
}
SPREAD_LIB = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def corner_table():
    with open(LIMITS, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    corners.update({name: dict(corner, name=name) for name, corner in CROSSED.items()})
    return corners


def header(name, mismatch=False):
    corners = corner_table()
    if name not in corners:
        raise SystemExit(f"unknown corner {name!r}; known: {', '.join(corners)}")
    corner = corners[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = PROCESS_LIB[corner["process"]]
    res = SPREAD_LIB[corner.get("res", "typ")]
    cap = SPREAD_LIB[corner.get("cap", "typ")]
    hbt = SPREAD_LIB[corner.get("hbt", "typ")]
    if mismatch:
        process, res, cap, hbt = (f"{part}_mismatch" for part in (process, res, cap, hbt))
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{PROCESS_LIB[corner['process']]}",
        f".include {models}/sg13g2_bondpad.lib",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["--mismatch"]):
        raise SystemExit("usage: header.py CORNER [--mismatch]")
    sys.stdout.write(header(sys.argv[1], mismatch=len(sys.argv) == 3))
