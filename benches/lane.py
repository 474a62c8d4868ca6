import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benches import blocks, evaluate, lane_deck, measure, op_report
from benches.lane_deck import BIAS_CODE, UI
from benches.sim import (VCC_RAMP, VDD_RAMP, SimError, child_cpu_seconds, environment, initial_solution, last_row,
                         run_folder, run_ngspice, run_statistics)
from model import assumptions, eye

# EYE WINDOW
# The first sent word reaches the mux4 outputs 2.4 ns after the clocks start (tt and slow_hot, one
# word cycle less at fast_cold) and the far end about 0.75 ns later. The window opens after at
# least five sent bits more, so every compared bit carries sent bits in its channel memory.
# Windows opened 4 to 7 bits earlier, read from the same waves, moved the eye height by 2 to 6 mV
# and its width by one sampling phase at the locked corners, so the window stays where it is.
SETTLE = 4.3e-9
COMPARED_BITS = 128

# The eye run stops one UI after the last compared bit. Nothing reads the wave past that bit, and
# the extra UI keeps ngspice's shortened steps ahead of the stop time out of the window.
TAIL_BITS = 1

CODE_NAMES = ("mod", "tap", "dcci", "dccq")

# DATA DRIVE
# In the eye run the tree samples d about 1 ns from its change, well inside its data window, so
# the drive's edge and delay do not reach the far end, and the bench's sources drive d directly.
# The power-up keeps the kit buffers: with the clocks held, the tree's cells settle in whatever
# state the rise of vdd and d leaves them, and without the buffers seven of them, and two lvl_cml
# outputs after them, came up the other way at slow_cold.
EYE_RUN_BUFFERS = False

# POWER-UP
# A power-up that stops is tried again with the next shunt, then with ramps twice as slow.
POWER_UP_RAMPS = ((VDD_RAMP, VCC_RAMP), (2 * VDD_RAMP, 2 * VCC_RAMP))

WAVES = ["v(farp)", "v(farn)", "v(outp)", "v(outn)", "i(vvcc)", "i(vvdd)", "v(xslice.tmain)", "v(xslice.ttap)",
         "v(xslice.mainp)", "v(xslice.mainn)", "v(xslice.tapp)", "v(xslice.tapn)"]

LaneError = SimError


def codes_for(env, folder):
    """The lane's part of the blocks stage at this corner: the codes and the pulses."""
    result = blocks.stage(env, folder / "blocks", blocks.LANE)
    return result["codes"], result["pulses"], result["figures"]


# TRANSIENT LANE

def sent_stream():
    """PRBS7 from its first state, whole words to a few bits past the compared ones."""
    words = int(np.ceil((SETTLE + (COMPARED_BITS + 8) * UI) / lane_deck.PERIOD_CK265)) + 1
    return measure.prbs7(32 * words)


def run_stop():
    return SETTLE + (COMPARED_BITS + TAIL_BITS) * UI


def power_up(env, folder, circuit):
    attempt = 0
    for vdd_ramp, vcc_ramp in POWER_UP_RAMPS:
        for shunt in lane_deck.POWER_UP_SHUNTS:
            deck = lane_deck.power_up_deck(env, circuit, vdd_ramp, vcc_ramp, shunt)
            try:
                text = run_ngspice(deck, folder, f"lane_power_up_{attempt}")
            except LaneError:
                attempt += 1
                continue
            if "lane_power_up_done" in text:
                return last_row(folder / "lane_power_up.txt"), attempt
            attempt += 1
    raise LaneError(f"no power-up of the lane in {attempt} attempts")


def eye_run(folder, circuit, start, stop, stress_nodes, currents):
    deck = lane_deck.eye_deck(circuit, start, stop, WAVES, stress_nodes, currents=currents)
    text = run_ngspice(deck, folder, "lane")
    if "lane_transient_done" not in text:
        raise LaneError("lane transient did not finish")
    wave = measure.read_wrdata(folder / "lane_wave.txt", ["time"] + WAVES)
    columns = measure.read_wrdata(folder / "lane_stress.txt", ["time"] + [f"v({node})" for node in stress_nodes])
    flows = measure.read_wrdata(folder / "lane_currents.txt", ["time"] + currents)
    return text, wave, columns, flows


def collector_sum(flows, devices):
    return sum(flows[evaluate.collector_vector(device)] for device in devices)


def eye_figures(env, folder, codes, pulses, devices, text, wave, columns, flows, stop):
    """The printed lines of the eye run's figures, from its log, waves and the power-up's listing."""
    stress = evaluate.stress_devices(devices)
    cascodes = evaluate.output_cascodes(devices)
    voltages = initial_solution(text)
    eye_stop = SETTLE + COMPARED_BITS * UI
    levels = evaluate.window_means(wave, WAVES[6:8], SETTLE, eye_stop)
    imod = evaluate.switched_current(flows["time"], collector_sum(flows, cascodes["outp"]),
                                     collector_sum(flows, cascodes["outn"]), SETTLE, eye_stop)
    ibias = evaluate.time_mean(flows["time"], collector_sum(flows, stress.cascodes), SETTLE, eye_stop)
    if not ibias > 0:
        raise LaneError(f"the bias DAC's mean collector current is {ibias:.4g} A, not positive")
    result = evaluate.lane_figures(wave, sent_stream(), UI, SETTLE, COMPARED_BITS, (env["vcc"], env["vdd"]), ibias)
    operating = op_report.report(devices, voltages)
    missing = [name for name, (device, _) in operating.items() if device is None]
    if missing:
        raise LaneError(f"operating-point report has no device for {', '.join(missing)}")
    (folder / "lane_op_report.txt").write_text("\n".join(op_report.table(devices, voltages)) + "\n")
    lv_device, lv_max = evaluate.lv_max_transient(stress.lv, columns)
    cascode, vcb = evaluate.vcb_min(stress.cascodes, columns)
    tail_low, tail_node = evaluate.lowest(wave, ["v(xslice.tmain)", "v(xslice.ttap)"] if codes["tap"]
                                          else ["v(xslice.tmain)"], 0.0, stop)
    model_error, model_height, model_phase = evaluate.model_eye_error_pct(
        pulses, codes["tap"], wave["time"], result["far"], SETTLE, COMPARED_BITS, result["eye"].phase,
        result["eye"].height)
    tap_slots = evaluate.tap_copy(wave, UI, SETTLE, COMPARED_BITS)
    edges = evaluate.edge_timing(wave["time"], result["far"], result["eye"].threshold, UI, SETTLE, eye_stop)
    np.savetxt(folder / "lane_far.txt", np.column_stack([wave["time"], result["far"]]),
               header="time far_differential (generated by benches/lane.py)")

    lines = [f"imod_ma = {imod * 1e3:.4f}",
             f"ibias_ma = {ibias * 1e3:.4f}",
             f"tail_main_v = {levels['v(xslice.tmain)']:.4f}",
             f"tail_min_v = {tail_low:.4f}",
             f"tail_min_node: {tail_node}"]
    for name, (device, value) in operating.items():
        lines += [f"op_{name} = {value:.4f}", f"op_{name}_device: {device}"]
    lines += [f"lv_max_transient_v = {lv_max:.4f}",
              f"lv_max_transient_device: {lv_device}",
              f"lv_transient_devices = {len(stress.lv)}",
              f"bias_cascode_vcb_min_v = {vcb:.4f}",
              f"bias_cascode_device: {cascode}",
              f"tap_copy_errors = {sum(tap_slots)}",
              f"tap_copy_errors_by_slot: {' '.join(str(count) for count in tap_slots)}",
              f"threshold_mv = {result['eye'].threshold * 1e3:.3f}",
              f"sample_phase_ui = {result['eye'].phase:.4f}",
              f"prbs_lag = {result['lag']}",
              f"prbs_errors = {result['errors']}",
              f"prbs_bits = {result['bits']}",
              f"eye_height_mv = {result['eye'].height * 1e3:.3f}",
              f"eye_width_ui = {result['eye'].width:.4f}",
              f"energy_pj_per_bit = {result['energy']:.4f}",
              f"model_eye_height_mv = {model_height * 1e3:.3f}",
              f"model_phase_ui = {model_phase:.4f}",
              f"edge_jitter_ps = {edges['spread_s'] * 1e12:.3f}"]
    if env["corner"] in assumptions.NOISE_RMS_BY_CORNER_V:
        rate = eye.error_rate(pulses, codes["tap"], edges["spread_s"], assumptions.JITTER_RMS_S,
                              assumptions.noise_rms_v(env["corner"]))
        lines += [f"lane_{name} = {value:.4f}" for name, value in eye.error_rate_figures(rate).items()]
    else:
        lines.append(f"lane_ber_log10: not computed, no noise run at {env['corner']}")
    lines.append(f"model_eye_error_pct = {model_error:.3f}")
    return lines


def earlier_state(folder):
    """Codes, pulses, end of power-up and listing that an earlier lane run left in folder."""
    folder = Path(folder)
    paths = {name: folder / name for name in ("lane_codes.json", "blocks/pulses.npz", "lane_power_up.txt",
                                              "lane_listing.txt")}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise LaneError(f"no earlier lane run: {', '.join(missing)} missing")
    codes = json.loads(paths["lane_codes.json"].read_text())
    if set(codes) != set(CODE_NAMES) or not all(isinstance(codes[name], int) for name in CODE_NAMES):
        raise LaneError(f"{paths['lane_codes.json']} does not hold the integer codes {', '.join(CODE_NAMES)}")
    with np.load(paths["blocks/pulses.npz"]) as stored:
        pulses = {"dt_s": float(stored["dt_s"]), "main_v": stored["main_v"], "tap_v": stored["tap_v"]}
    return codes, pulses, last_row(paths["lane_power_up.txt"]), paths["lane_listing.txt"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane of the transmit slice")
    parser.add_argument("--from", dest="earlier", metavar="FOLDER",
                        help="make only the eye run, from the codes, pulses and power-up of an earlier lane run")
    parser.add_argument("--power-up", dest="new_power_up", action="store_true",
                        help="with --from, make a new power-up in place of the earlier run's")
    args = parser.parse_args(argv)
    if args.new_power_up and not args.earlier:
        parser.error("--power-up needs --from")

    env = environment()
    folder = env["dir"]
    run_folder(folder)
    cpu_start = child_cpu_seconds()

    # CODES AND STIMULUS
    if args.earlier:
        codes, pulses, start, listing = earlier_state(args.earlier)
        if args.new_power_up:
            listing = folder / "lane_listing.txt"
        stage_figures = None
    else:
        codes, pulses, stage_figures = codes_for(env, folder)
        listing = folder / "lane_listing.txt"
    (folder / "lane_codes.json").write_text(json.dumps({name: int(codes[name]) for name in CODE_NAMES}) + "\n")
    stop = run_stop()
    circuit = lane_deck.lane_circuit(env, sent_stream(), codes, buffers=EYE_RUN_BUFFERS)

    # POWER-UP, OPERATING POINT AND EYE RUN
    cpu_codes = child_cpu_seconds()
    attempts = None
    if not args.earlier or args.new_power_up:
        start, attempts = power_up(env, folder, lane_deck.lane_circuit(env, sent_stream(), codes, buffers=True))
    devices = op_report.inside(op_report.read_devices(listing), "xslice")
    stress = evaluate.stress_devices(devices)
    cascodes = evaluate.output_cascodes(devices)
    currents = [evaluate.collector_vector(device)
                for device in cascodes["outp"] + cascodes["outn"] + stress.cascodes]
    cpu_power_up = child_cpu_seconds()
    text, wave, columns, flows = eye_run(folder, circuit, lane_deck.without_buffers(start), stop, stress.nodes(),
                                         currents)
    cpu_eye = child_cpu_seconds()
    statistics = run_statistics(text)

    # FIGURES
    figures = eye_figures(env, folder, codes, pulses, devices, text, wave, columns, flows, stop)
    cpu = child_cpu_seconds() - cpu_start

    print(f"mod_code = {codes['mod']}")
    print(f"tap_code = {codes['tap']}")
    print(f"bias_code = {BIAS_CODE}")
    print(f"dcci_code = {codes['dcci']}")
    print(f"dccq_code = {codes['dccq']}")
    if args.earlier:
        print(f"lane_state_from: {Path(args.earlier).resolve()}")
    else:
        print(f"blocks_cpu_s = {cpu_codes - cpu_start:.1f}")
        for name in blocks.LANE:
            print(f"blocks_cpu_{name}_s = {stage_figures[f'cpu_{name}_s']:.1f}")
        print(f"imod_mission_ma = {stage_figures['imod_mission_ma']:.4f}")
    for line in figures:
        print(line)
    if attempts is not None:
        print(f"power_up_attempts = {attempts + 1}")
    print(f"lane_op_iterations = {statistics['iterations'] - statistics['transient_iterations']:.0f}")
    print(f"lane_time_points = {statistics['accepted_points']:.0f}")
    print(f"lane_simulated_ns = {stop * 1e9:.3f}")
    if attempts is not None:
        print(f"lane_power_up_cpu_s = {cpu_power_up - cpu_codes:.1f}")
    print(f"lane_eye_cpu_s = {cpu_eye - cpu_power_up:.1f}")
    print(f"lane_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        sys.exit(1)
