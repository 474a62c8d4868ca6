import re
import sys
from pathlib import Path

from benches import dacs, fit, output_path
from benches.blocks import cpu_seconds, line
from benches.sim import ROOT, SimError, environment, run_folder

# CELLS
# The stage comes from the netlist that signoff supplies. The blocks that feed and load it are
# always their schematics from circuits/, as the blocks bench of the lane simulates them.
STAGE = "output_stage"
NEIGHBOURS = ("predriver", "tail_dac", "bias_dac", "bias_gen", "pad_esd")

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def definitions(path, found=None, seen=()):
    """Files that define each subcircuit, by lower-case name, following .include lines."""
    path = Path(path).resolve()
    found = {} if found is None else found
    if path in seen:
        raise SimError(f"{path} includes itself")
    if not path.is_file():
        raise SimError(f"netlist {path} is missing")
    for text in path.read_text(errors="replace").splitlines():
        include = INCLUDE.match(text)
        if include:
            target = Path(include.group(1))
            definitions(target if target.is_absolute() else path.parent / target, found, seen + (path,))
            continue
        subckt = SUBCKT.match(text)
        if subckt:
            found.setdefault(subckt.group(1).lower(), []).append(path)
    return found


def stage_netlist(netlist, folder):
    """Writes the cells of the stage's bench: the given netlist, and the schematics it lacks."""
    netlist = Path(netlist).resolve()
    defined = definitions(netlist)
    count = len(defined.get(STAGE, []))
    if count != 1:
        raise SimError(f"{netlist} defines {STAGE} {count} times, expected once")
    lines = [f".include {netlist}"]
    for name in NEIGHBOURS:
        schematic = (ROOT / "circuits" / f"{name}.sp").resolve()
        if defined.get(name) != [schematic]:
            lines.append(f".include {schematic}")
    path = Path(folder) / "stage_cells.spice"
    path.write_text("\n".join(lines) + "\n")

    # Any other copy of a neighbour in the netlist would now be a second definition.
    defined = definitions(path)
    for name in (STAGE,) + NEIGHBOURS:
        sources = defined.get(name, [])
        if len(sources) != 1:
            files = ", ".join(str(source) for source in sources) or "no file"
            raise SimError(f"{name} is defined {len(sources)} times ({files}), expected once")
    return path


def measure(env, folder):
    """Return loss of the output path, with the modulation code the blocks bench chooses at this corner."""
    folder = Path(folder)
    env = dict(env, netlist=stage_netlist(env["netlist"], folder))

    # The code comes from the DAC sweep, as in the blocks bench, and not from the architecture's
    # code 13, so both benches print the same figure at every corner. The sweep costs about as much
    # as the settling run.
    laws = dacs.sweep(env, run_folder(folder / "dacs"))
    mod = fit.mission_code(laws["imod_ma"])

    path = run_folder(folder / "output_path")
    states, step = output_path.settle(env, path, mod)
    loss = output_path.return_loss(env, path, mod, states)
    return {"return_loss_db": loss["return_loss_db"], "return_loss_6g4_db": loss["return_loss_6g4_db"],
            "mod_code": mod, "imod_mission_ma": laws["imod_ma"][mod], "settle_step_ns": step * 1e9}


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    figures = measure(env, env["dir"])
    lines = [line(name, value) for name, value in figures.items()]
    lines.append(line("stage_cpu_s", cpu_seconds()))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        print(f"stage failed: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
