import argparse
import os
import runpy
import sys

from benches import header
from benches.sim import ROOT

UPPER_LEVELS = ("ser_tree", "tx_slice")


def set_environment(corner, folder, seed=None):
    """The variables that signoff sets for a command bench, for a design run at any corner."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header.header(corner, mismatch=seed is not None)
                                         + f".option seed={1 if seed is None else seed}\n")
    leaves = sorted(path for path in (ROOT / "circuits").glob("*.sp") if path.stem not in UPPER_LEVELS)
    (folder / "netlist.spice").write_text("".join(f".include {path}\n" for path in leaves))
    table = header.corner_table()[corner]
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "netlist.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(table["vdd"]),
                      SIGNOFF_VCC=str(table["params"]["vcc"]), SIGNOFF_SEED=str(1 if seed is None else seed))


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench module at any corner, locked or crossed")
    parser.add_argument("corner")
    parser.add_argument("module", help="a module of benches/ with a main, for example dcc_trim or blocks")
    parser.add_argument("arguments", nargs="*", help="passed on to the module")
    parser.add_argument("--seed", type=int, help="mismatch sample")
    args = parser.parse_args(argv)

    suffix = "" if args.seed is None else f"-seed{args.seed}"
    set_environment(args.corner, ROOT / "build" / "design" / f"{args.module}-{args.corner}{suffix}", args.seed)
    sys.argv = [args.module] + args.arguments
    runpy.run_module(f"benches.{args.module}", run_name="__main__")


if __name__ == "__main__":
    main()
