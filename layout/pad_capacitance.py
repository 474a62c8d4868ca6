#!/usr/bin/env python3
import argparse
import re
from collections import defaultdict

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SCALE = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
FLOATING = 1e12  # a resistor to node 0 this large only keeps an isolated net from floating


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def read_netlist(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")

    capacitors, floating, depth = [], set(), None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if depth is None and words[1:2] == [cell.lower()]:
                depth = 1
            elif depth:
                depth += 1
        elif words[0] == ".ends" and depth:
            depth -= 1
        elif depth == 1 and words[0][0] == "c":
            try:
                if len(words) != 4:
                    raise ValueError(f"{len(words)} fields")
                capacitors.append((words[1], words[2], value(words[3])))
            except ValueError as error:
                raise SystemExit(f"{path}:{number}: cannot read '{line.strip()}' ({error})")
        elif depth == 1 and words[0][0] == "r" and len(words) == 4 and "0" in words[1:3]:
            if NUMBER.fullmatch(words[3]) and value(words[3]) >= FLOATING:
                floating.update(set(words[1:3]) - {"0"})
    if depth is None:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    if depth:
        raise SystemExit(f"{path}: subcircuit {cell} has no .ends")
    return capacitors, floating


def split(capacitors, net):
    net = net.lower()
    parts = defaultdict(float)
    for first, second, farads in capacitors:
        if first != second and net in (first, second):
            parts[second if first == net else first] += farads
    if not parts:
        raise SystemExit(f"net {net} has no capacitor")
    return dict(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance on nets of an extracted netlist")
    parser.add_argument("netlist", nargs="?", default="build/extracted/output_stage.spice")
    parser.add_argument("nets", nargs="*", default=["outp", "outn"])
    parser.add_argument("--cell", default="output_stage")
    args = parser.parse_args(argv)

    capacitors, floating = read_netlist(args.netlist, args.cell)
    totals = {}
    for net in args.nets:
        parts = split(capacitors, net)
        totals[net] = sum(parts.values())
        print(f"{net}: {totals[net] * 1e15:.2f} fF")
        for other, farads in sorted(parts.items(), key=lambda item: -item[1]):
            note = " (floating)" if other in floating else ""
            print(f"  {other:<20} {farads * 1e15:7.2f}{note}")
    if len(args.nets) == 2:
        first, second = args.nets
        print(f"{first} - {second}: {(totals[first] - totals[second]) * 1e15:+.2f} fF")
    return totals


if __name__ == "__main__":
    main()
