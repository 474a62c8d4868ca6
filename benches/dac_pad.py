import argparse
import re
import shutil
import sys
from pathlib import Path

from benches.header import header
from benches.sim import KIT, ROOT, last_row, nodesets, powered_up, run_ngspice
from benches.sim import SimError as LaneError

DECK = ROOT / "benches" / "dac_pad_dc.sp"
POWER_UP = "tran 10n 12u 0 300n uic"
FIGURES = re.compile(r"^(imod_code\d+|ibias_code\d+|deemph_code\d+|\w+_rising_steps) = (\S+)$", re.MULTILINE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias, modulation and de-emphasis at the pads")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, help="run folder")
    args = parser.parse_args(argv)

    folder = args.run or ROOT / "build" / "bench" / f"dac_pad-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(header(args.corner) + ".option seed=1\n")

    text = DECK.read_text().replace("../circuits/", f"{ROOT}/circuits/")
    circuit, control = text.split(".control", 1)
    circuit = circuit.splitlines()

    # power-up, then every operating point of the sweep starts from its end state
    lines = powered_up(circuit) + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                   POWER_UP, "wrdata dac_pad_power_up.txt all", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, "dac_pad_power_up")
    start = last_row(folder / "dac_pad_power_up.txt")
    lines = circuit + nodesets(start) + [".control" + control]
    log = run_ngspice("\n".join(lines), folder, "dac_pad")

    figures = FIGURES.findall(log)
    if len(figures) != 16 + 16 + 8 + 3:
        raise LaneError(f"expected 43 figures from {folder / 'dac_pad.log'}, found {len(figures)}")
    for name, value in figures:
        print(f"{name} = {float(value):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ValueError, OSError) as problem:
        print(f"dac_pad failed: {problem}", file=sys.stderr)
        sys.exit(1)
