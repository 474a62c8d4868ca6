import argparse
import re
import sys

import numpy as np

from benches import blocks, evaluate, lane_deck, measure, op_report
from benches.lane_deck import BIAS_CODE, UI
from benches.sim import (VCC_RAMP, VDD_RAMP, SimError, bits_of, child_cpu_seconds, environment, includes,
                         initial_solution, last_row, run_folder, run_ngspice, run_statistics)

# EYE WINDOW
# The first sent word reaches the mux4 outputs 2.4 ns after the clocks start (tt and slow_hot, one
# word cycle less at fast_cold) and the far end about 0.75 ns later. The window opens after at
# least five sent bits more, so every compared bit carries sent bits in its channel memory.
SETTLE = 4.3e-9
COMPARED_BITS = 128

# SIMULATOR AIDS
# The DAC runs find their operating point without a power-up, trying the shunts in turn. A power-up
# that stops is tried again with the next shunt, then with ramps twice as slow. A 1 Gohm shunt
# costs 2.5 nA at vcc.
OP_SHUNTS = (1e9, 1e7, 1e8, 1e6)
POWER_UP_RAMPS = ((VDD_RAMP, VCC_RAMP), (2 * VDD_RAMP, 2 * VCC_RAMP))

WAVES = ["v(farp)", "v(farn)", "v(outp)", "v(outn)", "i(vvcc)", "i(vvdd)", "v(xslice.tmain)", "v(xslice.ttap)",
         "v(xslice.mainp)", "v(xslice.mainn)", "v(xslice.tapp)", "v(xslice.tapn)"]

LaneError = SimError


# DC RUN OF THE CURRENT DACS

def dac_deck(env, codes, tail_level, pad_level, shunt):
    lines = [f"* lane current DACs {env['corner']}", includes(env), "", f".options rshunt={shunt:g}",
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref vdd iref 100u",
             "Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq",
             "+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen",
             "Xtail mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn_tail vdd gnd tail_dac",
             "Xbdac bias0 bias1 bias2 bias3 bias_en pad ibn_bias vcc vdd gnd bias_dac",
             f"vtmain tmain 0 {tail_level[0]:.4f}", f"vttap ttap 0 {tail_level[1]:.4f}",
             f"vpad pad 0 {pad_level:.4f}"]
    for index in range(4):
        lines.append(f"vmod{index} mod{index} 0 0")
        lines.append(f"vbias{index} bias{index} 0 {env['vdd'] * bits_of(BIAS_CODE, 4)[index]}")
    for index in range(3):
        lines.append(f"vtap{index} tap{index} 0 0")
    lines.append(f"vbias_en bias_en 0 {env['vdd']}")
    lines += [".control", "set num_threads=1"]
    for code in codes:
        for index, bit in enumerate(bits_of(code, 4)):
            lines.append(f"alter vmod{index} dc = {env['vdd'] * bit}")
        lines += ["op", f"echo \"dac_code {code}\"", "print i(vtmain) i(vttap) i(vpad)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_dac(text, codes):
    values = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"\s*dac_code (\d+)\s*$", line)
        if match:
            current = int(match.group(1))
            values[current] = {}
            continue
        match = re.match(r"\s*i\((vtmain|vttap|vpad)\)\s*=\s*(\S+)", line)
        if match and current is not None:
            values[current][match.group(1)] = float(match.group(2))
    result = {}
    for code in codes:
        found = values.get(code, {})
        if set(found) != {"vtmain", "vttap", "vpad"}:
            raise LaneError(f"DAC run gave no currents for code {code}")
        result[code] = {"imod": -(found["vtmain"] + found["vttap"]), "ibias": -found["vpad"]}
    return result


def dac_currents(env, folder, name, codes, tail_level, pad_level):
    for shunt in OP_SHUNTS:
        try:
            text = run_ngspice(dac_deck(env, codes, tail_level, pad_level, shunt), folder, f"{name}_{shunt:g}")
            return parse_dac(text, codes)
        except LaneError:
            continue
    raise LaneError(f"DAC run {name} found no operating point with any shunt of {OP_SHUNTS}")


def codes_for(env, folder):
    """The blocks stage at this corner: codes found by the logic on the fitted model, and the pulses."""
    result = blocks.stage(env, folder / "blocks")
    return result["codes"], result["pulses"]


# TRANSIENT LANE

def sent_stream():
    """PRBS7 from its first state, whole words to a few bits past the compared ones."""
    words = int(np.ceil((SETTLE + (COMPARED_BITS + 8) * UI) / lane_deck.PERIOD_CK265)) + 1
    return measure.prbs7(32 * words)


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


def eye_run(folder, circuit, start, stop, stress_nodes, max_step=None):
    deck = lane_deck.eye_deck(circuit, start, stop, WAVES, stress_nodes, max_step)
    text = run_ngspice(deck, folder, "lane")
    if "lane_transient_done" not in text:
        raise LaneError("lane transient did not finish")
    wave = measure.read_wrdata(folder / "lane_wave.txt", ["time"] + WAVES)
    columns = measure.read_wrdata(folder / "lane_stress.txt", ["time"] + [f"v({node})" for node in stress_nodes])
    return text, wave, columns


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane of the transmit slice")
    parser.add_argument("--tap", type=int, help="tap code instead of the recorded one")
    args = parser.parse_args(argv)

    env = environment()
    folder = env["dir"]
    run_folder(folder)
    cpu_start = child_cpu_seconds()

    # CODES AND STIMULUS
    codes, pulses = codes_for(env, folder)
    if args.tap is not None:
        codes["tap"] = args.tap
    sent = sent_stream()
    stop = SETTLE + (COMPARED_BITS + 4) * UI
    circuit = lane_deck.lane_circuit(env, sent, codes)

    # POWER-UP, OPERATING POINT AND EYE RUN
    cpu_codes = child_cpu_seconds()
    start, attempts = power_up(env, folder, circuit)
    devices = op_report.inside(op_report.read_devices(folder / "lane_listing.txt"), "xslice")
    stress = evaluate.stress_devices(devices)
    cpu_power_up = child_cpu_seconds()
    text, wave, columns = eye_run(folder, circuit, start, stop, stress.nodes())
    cpu_eye = child_cpu_seconds()
    voltages = initial_solution(text)
    statistics = run_statistics(text)

    # FIGURES
    eye_stop = SETTLE + COMPARED_BITS * UI
    levels = evaluate.window_means(wave, WAVES[4:8] + ["v(outp)"], SETTLE, eye_stop)
    tails = (levels["v(xslice.tmain)"], levels["v(xslice.ttap)"] if codes["tap"] else levels["v(xslice.tmain)"])
    at_eye = dac_currents(env, folder, "dac_eye", [codes["mod"]], tails, levels["v(outp)"])[codes["mod"]]
    result = evaluate.lane_figures(wave, sent, UI, SETTLE, COMPARED_BITS, (env["vcc"], env["vdd"]),
                                   at_eye["ibias"])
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
    np.savetxt(folder / "lane_far.txt", np.column_stack([wave["time"], result["far"]]),
               header="time far_differential (generated by benches/lane.py)")
    cpu = child_cpu_seconds() - cpu_start

    print(f"mod_code = {codes['mod']}")
    print(f"tap_code = {codes['tap']}")
    print(f"bias_code = {BIAS_CODE}")
    print(f"dcci_code = {codes['dcci']}")
    print(f"dccq_code = {codes['dccq']}")
    print(f"blocks_cpu_s = {cpu_codes - cpu_start:.1f}")
    print(f"imod_ma = {at_eye['imod'] * 1e3:.4f}")
    print(f"ibias_ma = {at_eye['ibias'] * 1e3:.4f}")
    print(f"tail_main_v = {levels['v(xslice.tmain)']:.4f}")
    print(f"tail_min_v = {tail_low:.4f}")
    print(f"tail_min_node: {tail_node}")
    for name, (device, value) in operating.items():
        print(f"op_{name} = {value:.4f}")
        print(f"op_{name}_device: {device}")
    print(f"lv_max_transient_v = {lv_max:.4f}")
    print(f"lv_max_transient_device: {lv_device}")
    print(f"lv_transient_devices = {len(stress.lv)}")
    print(f"bias_cascode_vcb_min_v = {vcb:.4f}")
    print(f"bias_cascode_device: {cascode}")
    print(f"tap_copy_errors = {sum(tap_slots)}")
    print(f"tap_copy_errors_by_slot: {' '.join(str(count) for count in tap_slots)}")
    print(f"threshold_mv = {result['eye'].threshold * 1e3:.3f}")
    print(f"sample_phase_ui = {result['eye'].phase:.4f}")
    print(f"prbs_lag = {result['lag']}")
    print(f"prbs_errors = {result['errors']}")
    print(f"prbs_bits = {result['bits']}")
    print(f"eye_height_mv = {result['eye'].height * 1e3:.3f}")
    print(f"eye_width_ui = {result['eye'].width:.4f}")
    print(f"energy_pj_per_bit = {result['energy']:.4f}")
    print(f"model_eye_height_mv = {model_height * 1e3:.3f}")
    print(f"model_phase_ui = {model_phase:.4f}")
    print(f"model_eye_error_pct = {model_error:.3f}")
    print(f"power_up_attempts = {attempts + 1}")
    print(f"lane_op_iterations = {statistics['iterations'] - statistics['transient_iterations']:.0f}")
    print(f"lane_time_points = {statistics['accepted_points']:.0f}")
    print(f"lane_simulated_ns = {stop * 1e9:.3f}")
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
