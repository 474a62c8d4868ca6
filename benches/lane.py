import argparse
import re
import shutil
import sys

import numpy as np

from benches import measure, op_report
from benches.sim import (KIT, ROOT, VCC_RAMP, VDD_RAMP, SimError, bits_of, environment, includes,
                          last_row, nodesets, powered_up, pwl, run_ngspice)


# LINE RATE AND CLOCKS
BITRATE = 8.5e9
UI = 1.0 / BITRATE
PERIOD_CKI = 4 * UI
PERIOD_CK1G = 8 * UI
PERIOD_CK531 = 16 * UI
PERIOD_CK265 = 32 * UI

# BENCH TIMING
# Edges are 50 % points of the bench sources. The tree's phases follow its sampling margins:
# ck531 rises 0.61 ns after every ck265 edge, ck1g 0.99 ns after every ck265 edge, and the data
# word changes 0.88 ns before a rising edge of ck265. The lanes then change about 0.31 ns after
# each ck1g edge. mux4 retimes on the falling edge of Q and wants the lane edges 176 ps after a
# rising edge of cki, the middle of its window.
CK265_RISE = 1.0e-9
CK531_RISE = CK265_RISE + 0.61e-9
CK1G_RISE = CK265_RISE + 0.99e-9
DATA_CHANGE = CK265_RISE - 0.88e-9
LANE_DELAY = 0.31e-9
LANE_AFTER_CKI = 0.176e-9
CKI_RISE = CK1G_RISE + LANE_DELAY - LANE_AFTER_CKI
EDGE_0_100 = 50e-12
CML_SWING = 0.4
SETTLE = 13e-9
TIME_STEP = 1e-12
MAX_STEP = 1e-12

# SIMULATOR AIDS
# The lane's operating point fails in every stepping method (the HBT self-heating meets NaN on the
# way), so it is found from a power-up. Every source ramps from zero with the clocks held, vdd
# first and vcc after, and the state at the end seeds the operating point through nodesets. The
# tail DAC's bias line carries some hundred pF and settles in about 5 us. Which ramp and shunt get
# through changes with the corner, so POWER_UPS are tried in order. The DAC runs try OP_SHUNTS.
# A 1 Gohm shunt costs 2.5 nA at vcc.
POWER_UPS = ((1e-6, 2e-6, 1e9), (1e-6, 2e-6, 1e7), (2e-6, 4e-6, 1e9), (0.5e-6, 1e-6, 1e8))
POWER_UP = 12e-6
SHUNT = 1e9
OP_SHUNTS = (1e9, 1e7, 1e8, 1e6)
COMPARED_BITS = 140

# CODES
BIAS_CODE = 15
DCC_CODE = 16
MOD_TARGET_MA = 12.0
TAP_FILE = ROOT / "benches" / "tap_code.txt"
TAIL_LEVEL = 0.6
PAD_LEVEL = 2.0


LaneError = SimError


def tap_code():
    for line in TAP_FILE.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            code = int(line.split()[0])
            if not 0 <= code <= 7:
                raise LaneError(f"tap code {code} out of range in {TAP_FILE}")
            return code
    raise LaneError(f"no tap code in {TAP_FILE}")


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


def choose_mod_code(env, folder):
    codes = list(range(16))
    currents = dac_currents(env, folder, "dac_sweep", codes, (TAIL_LEVEL, TAIL_LEVEL), PAD_LEVEL)
    code = min(codes, key=lambda c: (abs(currents[c]["imod"] * 1e3 - MOD_TARGET_MA), c))
    return code, currents


# TRANSIENT LANE

def data_source(bits, start, period, high, edge):
    times = [0.0]
    levels = [high * bits[0]]
    for index in range(1, len(bits)):
        change = start + index * period - edge / 2
        if bits[index] != bits[index - 1]:
            times += [change, change + edge]
            levels += [high * bits[index - 1], high * bits[index]]
    return pwl(times, levels)


def clock(name, first, second, period, edge):
    delay = (edge - EDGE_0_100 / 2) % period
    width = period / 2 - EDGE_0_100
    return [f"v{name} {name}_src 0 PULSE({first} {second} {delay * 1e12:.3f}p {EDGE_0_100 * 1e12:.1f}p "
            f"{EDGE_0_100 * 1e12:.1f}p {width * 1e12:.3f}p {period * 1e12:.3f}p)",
            f"r{name} {name}_src {name} 50"]


def lane_circuit(env, sent, mod_code, tap):
    vdd, vcc = env["vdd"], env["vcc"]
    lines = [f"* lane {env['corner']}", includes(env),
             f".include {ROOT}/circuits/ser_tree.sp",
             f".include {ROOT}/circuits/tx_slice.sp",
             f".include {ROOT}/benches/channel_ladder.sp", "",
             "* Gear integration: the trapezoidal rule stops with 'timestep too small' at the first",
             "* edge into the output stage.",
             ".options method=gear",
             f".options rshunt={SHUNT:g}", "",
             "* SUPPLIES",
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vbench bench 0 {vdd}",
             "iiref vdd iref 100u", ""]

    lines.append("* STATIC CODES")
    codes = {"mod": bits_of(mod_code, 4), "tap": bits_of(tap, 3), "bias": bits_of(BIAS_CODE, 4),
             "dcci": bits_of(DCC_CODE, 5), "dccq": bits_of(DCC_CODE, 5), "thr": bits_of(32, 6)}
    for bus, values in codes.items():
        for index, bit in enumerate(values):
            lines.append(f"v{bus}{index} {bus}{index} 0 {vdd * bit}")
    lines += [f"vbias_en bias_en 0 {vdd}", ""]

    lines.append("* DATA WORDS THROUGH KIT BUFFERS")
    words = len(sent) // 32
    for index in range(32):
        stream = [int(sent[32 * word + index]) for word in range(words)]
        lines.append(f"vdr{index} dr{index} 0 {data_source(stream, DATA_CHANGE, PERIOD_CK265, vdd, EDGE_0_100)}")
        lines.append(f"Xdbuf{index} d{index} dr{index} bench gnd sg13g2_buf_2")
    lines.append("")

    lines.append("* CLOCKS THROUGH 50 OHM")
    lines += clock("ck265", 0, vdd, PERIOD_CK265, CK265_RISE)
    lines += clock("ck531", 0, vdd, PERIOD_CK531, CK531_RISE)
    lines += clock("ck1g", 0, vdd, PERIOD_CK1G, CK1G_RISE)
    lines += clock("ckw", 0, vdd, 2 * PERIOD_CK265, CK265_RISE)
    low = vcc - CML_SWING
    lines += clock("cki_p", low, vcc, PERIOD_CKI, CKI_RISE)
    lines += clock("cki_n", vcc, low, PERIOD_CKI, CKI_RISE)
    lines += clock("ckq_p", low, vcc, PERIOD_CKI, CKI_RISE + PERIOD_CKI / 4)
    lines += clock("ckq_n", vcc, low, PERIOD_CKI, CKI_RISE + PERIOD_CKI / 4)
    lines.append("")

    lines.append("* SLICE")
    ports = (["vcc", "vdd", "gnd", "iref"] + [f"d{index}" for index in range(32)]
             + ["ck265", "ck531", "ck1g", "cki_p", "cki_n", "ckq_p", "ckq_n", "ckw"]
             + [f"mod{index}" for index in range(4)] + [f"tap{index}" for index in range(3)]
             + [f"bias{index}" for index in range(4)] + ["bias_en"]
             + [f"dcci{index}" for index in range(5)] + [f"dccq{index}" for index in range(5)]
             + [f"thr{index}" for index in range(6)] + ["outp", "outn", "cmp"])
    lines.append("Xslice " + " ".join(ports) + " tx_slice")
    lines += ["rcmp cmp gnd 1meg", ""]

    lines += ["* CHANNEL AND FAR END",
              "Xflexp outp farp gnd flex50", "Xflexn outn farn gnd flex50",
              "Xesdfarp farp vcc gnd pad_esd", "Xesdfarn farn vcc gnd pad_esd",
              "rfarp farp vcc 50", "rfarn farn vcc 50", ""]

    return lines


def operating_point(env, folder, circuit):
    for attempt, (vdd_ramp, vcc_ramp, shunt) in enumerate(POWER_UPS):
        lines = [line if not line.startswith(".options rshunt=") else f".options rshunt={shunt:g}"
                 for line in powered_up(circuit, vdd_ramp, vcc_ramp)]
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran {POWER_UP / 1000 * 1e9:g}n {POWER_UP * 1e6:g}u 0 {POWER_UP / 40 * 1e9:g}n uic",
                  "wrdata lane_power_up.txt all", "echo \"lane_power_up_done\"", ".endc", ".end", ""]
        try:
            run_ngspice("\n".join(lines), folder, f"lane_power_up_{attempt}")
        except LaneError:
            continue
        start = last_row(folder / "lane_power_up.txt")
        lines = circuit + nodesets(start) + [
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "op", "wrdata lane_op.txt all", "listing e > lane_listing.txt",
            "echo \"lane_op_done\"", ".endc", ".end", ""]
        try:
            text = run_ngspice("\n".join(lines), folder, f"lane_op_{attempt}")
        except LaneError:
            continue
        if "lane_op_done" in text and "could not be simulated" not in text:
            return op_report.read_voltages(folder / "lane_op.txt")
    raise LaneError(f"no operating point of the lane from any of {len(POWER_UPS)} power-ups")


def transient(lines, stop):
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                    "save v(farp) v(farn) v(outp) v(outn) i(vvcc) i(vvdd) v(xslice.tmain) v(xslice.ttap)",
                    f"tran {TIME_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
                    "wrdata lane_wave.txt v(farp) v(farn) v(outp) v(outn) i(vvcc) i(vvdd) v(xslice.tmain) "
                    "v(xslice.ttap)",
                    "echo \"lane_transient_done\"", ".endc", ".end", ""]


def run_lane(env, folder, mod_code, tap):
    words = int(np.ceil((SETTLE + (COMPARED_BITS + 8) * UI) / PERIOD_CK265)) + 1
    sent = measure.prbs7(32 * words)
    stop = SETTLE + (COMPARED_BITS + 4) * UI
    circuit = lane_circuit(env, sent, mod_code, tap)
    voltages = operating_point(env, folder, circuit)
    circuit += nodesets(voltages)
    text = run_ngspice("\n".join(transient(circuit, stop)), folder, "lane")
    if "lane_transient_done" not in text:
        raise LaneError("lane transient did not finish")
    names = ["time", "v(farp)", "v(farn)", "v(outp)", "v(outn)", "i(vvcc)", "i(vvdd)",
             "v(xslice.tmain)", "v(xslice.ttap)"]
    wave = measure.read_wrdata(folder / "lane_wave.txt", names)
    return sent, wave


def evaluate(env, sent, wave, ibias):
    time = wave["time"]
    far = wave["v(farp)"] - wave["v(farn)"]
    eye = measure.eye(time, far, UI, SETTLE, COMPARED_BITS)
    received = measure.decide(time, far, UI, SETTLE, COMPARED_BITS, eye.phase, eye.threshold)
    errors, bits, lag = measure.compare(received, sent)
    stop = SETTLE + COMPARED_BITS * UI
    energy = measure.energy_pj_per_bit(time, wave["i(vvcc)"], wave["i(vvdd)"], env["vcc"], env["vdd"],
                                       ibias, BITRATE, SETTLE, stop)
    window = (time >= SETTLE) & (time < stop)
    levels = {name: float(np.mean(wave[name][window]))
              for name in ("v(xslice.tmain)", "v(xslice.ttap)", "v(outp)")}
    return {"eye": eye, "errors": errors, "bits": bits, "lag": lag, "energy": energy, "levels": levels,
            "far": far}


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane of the transmit slice")
    parser.add_argument("--tap", type=int, help="tap code instead of the recorded one")
    args = parser.parse_args(argv)

    env = environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    mod_code, sweep = choose_mod_code(env, folder)
    tap = tap_code() if args.tap is None else args.tap
    sent, wave = run_lane(env, folder, mod_code, tap)

    first = evaluate(env, sent, wave, sweep[mod_code]["ibias"])
    levels = first["levels"]
    tails = (levels["v(xslice.tmain)"], levels["v(xslice.ttap)"] if tap else levels["v(xslice.tmain)"])
    at_eye = dac_currents(env, folder, "dac_eye", [mod_code], tails, levels["v(outp)"])[mod_code]
    result = evaluate(env, sent, wave, at_eye["ibias"])

    devices = op_report.inside(op_report.read_devices(folder / "lane_listing.txt"), "xslice")
    voltages = op_report.read_voltages(folder / "lane_op.txt")
    operating = op_report.report(devices, voltages)
    missing = [name for name, (device, _) in operating.items() if device is None]
    if missing:
        raise LaneError(f"operating-point report has no device for {', '.join(missing)}")
    (folder / "lane_op_report.txt").write_text("\n".join(op_report.table(devices, voltages)) + "\n")
    window = (wave["time"] >= SETTLE) & (wave["time"] < SETTLE + COMPARED_BITS * UI)

    np.savetxt(folder / "lane_far.txt", np.column_stack([wave["time"], result["far"]]),
               header="time far_differential (generated by benches/lane.py)")
    print(f"mod_code = {mod_code}")
    print(f"tap_code = {tap}")
    print(f"bias_code = {BIAS_CODE}")
    print(f"dcc_code = {DCC_CODE}")
    print(f"imod_ma = {at_eye['imod'] * 1e3:.4f}")
    print(f"ibias_ma = {at_eye['ibias'] * 1e3:.4f}")
    print(f"tail_main_v = {levels['v(xslice.tmain)']:.4f}")
    print(f"tail_main_min_v = {np.min(wave['v(xslice.tmain)'][window]):.4f}")
    for name, (device, value) in operating.items():
        print(f"op_{name} = {value:.4f}")
        print(f"op_{name}_device: {device}")
    print(f"threshold_mv = {result['eye'].threshold * 1e3:.3f}")
    print(f"sample_phase_ui = {result['eye'].phase:.4f}")
    print(f"prbs_lag = {result['lag']}")
    print(f"prbs_errors = {result['errors']}")
    print(f"prbs_bits = {result['bits']}")
    print(f"eye_height_mv = {result['eye'].height * 1e3:.3f}")
    print(f"eye_width_ui = {result['eye'].width:.4f}")
    print(f"energy_pj_per_bit = {result['energy']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ValueError, OSError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        sys.exit(1)
