import argparse
import os
import runpy
import sys
from pathlib import Path

from benches import header
from benches.sim import ROOT

UPPER_LEVELS = ("ser_tree", "tx_slice")
EXTRACTED_STAGE = ROOT / "build" / "extracted" / "output_stage.spice"


def netlist(extracted_stage=None):
    """Include lines of every leaf schematic, with the output stage's extraction in place of its own."""
    leaves = sorted(path for path in (ROOT / "circuits").glob("*.sp") if path.stem not in UPPER_LEVELS)
    if extracted_stage is not None:
        extracted_stage = Path(extracted_stage).resolve()
        if not extracted_stage.is_file():
            raise SystemExit(f"{extracted_stage} is missing: run 'signoff extract signoff/output_stage.toml "
                             "output_stage' first")
        leaves = [extracted_stage if path.stem == "output_stage" else path for path in leaves]
    return "".join(f".include {path}\n" for path in leaves)


def set_environment(corner, folder, seed=None, extracted_stage=None):
    """The variables that signoff sets for a command bench, for a design run at any corner."""
    text = netlist(extracted_stage)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header.header(corner, mismatch=seed is not None)
                                         + f".option seed={1 if seed is None else seed}\n")
    (folder / "netlist.spice").write_text(text)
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
    parser.add_argument("--extracted", action="store_true",
                        help=f"simulate {EXTRACTED_STAGE.relative_to(ROOT)} in place of circuits/output_stage.sp")
    args = parser.parse_args(argv)

    suffix = ("" if args.seed is None else f"-seed{args.seed}") + ("-extracted" if args.extracted else "")
    set_environment(args.corner, ROOT / "build" / "design" / f"{args.module}-{args.corner}{suffix}", args.seed,
                    EXTRACTED_STAGE if args.extracted else None)
    sys.argv = [args.module] + args.arguments
    runpy.run_module(f"benches.{args.module}", run_name="__main__")


if __name__ == "__main__":
    main()
