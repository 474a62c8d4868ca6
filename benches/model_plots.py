import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.header import header
from benches.sim import run_folder
from model import assumptions, channel, eye

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DOC = ROOT / "doc"
BUILD = ROOT / "build" / "model"

# OUTPUT PATH NOISE
NOISE_CELLS = ["bias_gen", "tail_dac", "bias_dac", "predriver", "output_stage", "pad_esd"]
NOISE_BAND = (1e6, 30e9)
MISSION_CODE = 13
BIAS_CODE = 15
CML_SWING = 0.33

# TRAINING CASE
TRAINING_CASE = {"i_ps": 12.0, "q_ps": -7.0, "mod": 4, "tap": 3, "bias_on": True, "bias": 9}

# IDEAL DRIVER
MODULATION = 13e-3
BACK_TERMINATION = 50.0


# NOISE RUN
def noise_deck(corner):
    code_bits = {"mod": (MISSION_CODE, 4), "tap": (0, 3), "bias": (BIAS_CODE, 4)}
    lines = [f"* output path noise at the far end, {corner}",
             ".include header.spice"]
    lines += [f".include {ROOT / 'circuits' / cell}.sp" for cell in NOISE_CELLS]
    lines += [f".include {ROOT / 'benches' / 'channel_ladder.sp'}", "",
              "* 1 Gohm to ground on every node, as in the lane's DAC runs, for the unloaded bias outputs.",
              ".options rshunt=1e9", "",
              "* SUPPLIES AND BIAS",
              "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref vdd iref 100u",
              "Xbias iref ibn_lvl0 ibn_lvl1 ibn_lvl2 ibn_lvl3 ibn_muxm ibn_muxt ibn_dff ibn_dcci ibn_dccq",
              "+ ibn_tail ibn_bias ibq_prem ibq_pret ibq_out ibp_dcci ibp_dccq vcc vdd gnd bias_gen", "",
              "* STATIC CODES"]
    for bus, (code, width) in code_bits.items():
        lines += [f"v{bus}{index} {bus}{index} 0 {{vdd * {(code >> index) & 1}}}" for index in range(width)]
    lines += ["vbias_en bias_en 0 {vdd}", "",
              "* MUX4 LEVELS THROUGH 50 OHM, MAIN PAIR HOLDING A ONE",
              "vhigh high 0 {vcc}", f"vlow low 0 {{vcc - {CML_SWING}}}",
              "vsig high sig dc 0 ac 1",
              "rinp sig inp 50", "rinn low inn 50", "rtinp low tinp 50", "rtinn high tinn 50", "",
              "* OUTPUT PATH",
              "Xprem inp inn mp mn ibq_prem vcc gnd predriver",
              "Xpret tinp tinn tp tn ibq_pret vcc gnd predriver",
              "Xout mp mn tp tn tmain ttap outp outn ibq_out vcc gnd output_stage",
              "Xtail mod0 mod1 mod2 mod3 tap0 tap1 tap2 tmain ttap ibn_tail vdd gnd tail_dac",
              "Xbdac bias0 bias1 bias2 bias3 bias_en outp ibn_bias vcc vdd gnd bias_dac",
              "Xesdp outp vcc gnd pad_esd", "Xesdn outn vcc gnd pad_esd", "",
              "* CHANNEL AND FAR END",
              "Xflexp outp farp gnd flex50", "Xflexn outn farn gnd flex50",
              "Xesdfarp farp vcc gnd pad_esd", "Xesdfarn farn vcc gnd pad_esd",
              "rfarp farp vcc 50", "rfarn farn vcc 50", "",
              ".control", "set num_threads=1", "op",
              "let far_dc = v(farp) - v(farn)", "print far_dc",
              f"noise v(farp, farn) vsig dec 40 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot noise1", "set wr_singlescale", "set wr_vecnames",
              "wrdata noise_spectrum.txt onoise_spectrum",
              "setplot noise2", "print onoise_total",
              "echo \"model_noise_done\"", ".endc", ".end", ""]
    return "\n".join(lines)


def run_noise(folder, corner="tt"):
    """Runs the deck in folder; returns the frequencies, the density (V/sqrt(Hz)), the rms and the DC level."""
    run_folder(folder)
    (folder / "header.spice").write_text(header(corner) + ".option seed=1\n")
    (folder / "noise.sp").write_text(noise_deck(corner))
    (folder / "noise_spectrum.txt").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    log = run.stdout + run.stderr
    (folder / "noise.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"noise run failed, see {folder / 'noise.log'}")
    return read_noise(log, folder / "noise_spectrum.txt")


def read_noise(log, spectrum):
    """Frequencies, density (V/sqrt(Hz)), rms and DC level of a finished noise run."""
    if "model_noise_done" not in log or re.search(r"^\s*(error|fatal)", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError("noise run did not finish cleanly")
    total = re.search(r"^\s*onoise_total\s*=\s*(\S+)", log, re.MULTILINE)
    level = re.search(r"^\s*far_dc\s*=\s*(\S+)", log, re.MULTILINE)
    if not total or not level:
        raise RuntimeError("noise run printed no onoise_total or far_dc")
    try:
        table = np.loadtxt(spectrum, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read the noise spectrum {spectrum}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 100 or not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise RuntimeError(f"noise spectrum {spectrum} is garbled")
    freq, density = table.T
    if np.any(np.diff(freq) <= 0):
        raise RuntimeError(f"noise spectrum {spectrum} is not in rising frequency")
    rms = float(total.group(1))
    integral = np.sqrt(np.trapezoid(density**2, freq))
    if not abs(integral - rms) <= 0.02 * rms:
        raise RuntimeError(f"noise spectrum integrates to {integral:.4g} V, onoise_total is {rms:.4g} V")
    return freq, density, rms, float(level.group(1))


# PLOTS
def _axes(rows=1, columns=1, size=(6.5, 2.8)):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=size)
    return plt, figure, axes


def _finish(plt, figure, axes, path):
    for axis in np.atleast_1d(axes):
        axis.grid(alpha=0.3)
        axis.title.set_fontsize(9)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_fontsize(8)
        axis.yaxis.label.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_noise(freq, density, total, path):
    plt, figure, axis = _axes()
    axis.loglog(freq, density * 1e9, color="tab:blue")
    axis.set(xlabel="frequency (Hz)", ylabel="nV / sqrt(Hz)",
             title=f"Far-end differential noise, tt, schematic: {total * 1e3:.3f} mV rms over "
                   f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    _finish(plt, figure, axis, path)


def ideal_pulses():
    """Pulses of a driver with 13 mA, 5 ps edges and no pad capacitance, through the channel model alone."""
    time, volts = channel.pulse_response()
    scale = 2 * MODULATION * BACK_TERMINATION
    step = time[1] - time[0]
    return {"dt_s": float(step), "main_v": scale * volts, "tap_v": -scale * volts * 7 / 27}


def read_pulses(path):
    """Pulses from a JSON or .npz file holding dt_s, main_v and tap_v."""
    try:
        if Path(path).suffix == ".npz":
            with np.load(path) as table:
                pulses = {name: table[name] for name in table.files}
            if "dt_s" in pulses:
                pulses["dt_s"] = float(pulses["dt_s"])
        else:
            pulses = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read pulses from {path}: {error}") from error
    eye.check_pulses(pulses)
    return pulses


def plot_bathtub(pulses, label, path):
    tap = eye.choose_tap(pulses)
    statistical = eye.statistical_eye(pulses, tap)
    plt, figure, axes = _axes(1, 2, (7.5, 2.8))
    wave_axis, tub_axis = axes

    time, volts = eye.periodic_wave(pulses, tap)
    samples = eye.SAMPLES
    shift = int(round(statistical.phase * samples)) - samples
    traces = np.roll(volts, -shift)[:(volts.size // (2 * samples)) * 2 * samples].reshape(-1, 2 * samples)
    offset = np.arange(2 * samples) / samples - 1
    for trace in traces:
        wave_axis.plot(offset, (trace - statistical.threshold) * 1e3, color="tab:blue", alpha=0.15, lw=0.6)
    wave_axis.set(xlabel="UI from the best phase", ylabel="mV about the mean", title=f"PRBS7, tap code {tap}")

    tub_axis.semilogy(statistical.offset_ui, np.maximum(statistical.ber, eye.BER_FLOOR), color="tab:red")
    tub_axis.axhline(statistical.target_ber, color="black", lw=0.6, ls="--")
    tub_axis.set(xlim=(-1, 1), ylim=(1e-18, 1), xlabel="UI from the best phase", ylabel="error rate",
                 title=f"height {statistical.height * 1e3:.0f} mV, width {statistical.width:.2f} UI at "
                       f"{statistical.target_ber:g}")
    figure.suptitle(f"{label}\nrandom jitter {assumptions.JITTER_RMS_S * 1e12:.1f} ps rms, "
                    f"noise {assumptions.NOISE_RMS_V * 1e3:.2f} mV rms at the far end", fontsize=8)
    _finish(plt, figure, axes, path)
    return tap, statistical


def plot_training(trace, label, path):
    """Thr code and both trim codes against word clocks, from one case's trace rows [word, thr, dcci, dccq]."""
    rows = np.asarray(trace, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 2:
        raise ValueError("a training trace needs rows of word, thr, dcci and dccq")
    plt, figure, axes = _axes(2, 1, (7.5, 3.6))
    axes[0].step(rows[:, 0], rows[:, 1], where="post", color="tab:blue")
    axes[0].set(ylabel="thr code", ylim=(-2, 65), title=label)
    axes[1].step(rows[:, 0], rows[:, 2], where="post", color="tab:red", label="dcci")
    axes[1].step(rows[:, 0], rows[:, 3], where="post", color="tab:green", label="dccq")
    axes[1].set(xlabel="word clock", ylabel="trim code", ylim=(-1, 32))
    axes[1].legend(fontsize=7)
    _finish(plt, figure, axes, path)


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the model for doc/")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("noise", help="one .noise run of the output path at tt, and its spectrum")
    bathtub = commands.add_parser("bathtub", help="PRBS7 eye and bathtub from the model")
    bathtub.add_argument("--pulses", help="pulses of the blocks stage, JSON or .npz (dt_s, main_v, tap_v)")
    bathtub.add_argument("--label", default="")
    commands.add_parser("training", help="training trace of one case on the nominal duty plant")
    args = parser.parse_args(argv)

    if args.command == "noise":
        freq, density, total, level = run_noise(BUILD / "noise")
        plot_noise(freq, density, total, DOC / "model_noise.png")
        print(f"noise_rms_mv = {total * 1e3:.4f}")
        print(f"far_dc_mv = {level * 1e3:.2f}")
    elif args.command == "bathtub":
        if args.pulses:
            pulses, label = read_pulses(args.pulses), args.label or f"transistor pulses from {args.pulses}"
        else:
            pulses, label = ideal_pulses(), args.label or "channel model with an ideal 13 mA driver, 5 ps edges"
        tap, statistical = plot_bathtub(pulses, label, DOC / "model_bathtub.png")
        print(f"tap_code = {tap}")
        print(f"model_eye_height_mv = {statistical.height * 1e3:.2f}")
        print(f"model_eye_width_ui = {statistical.width:.4f}")
        print(f"ber_log10 = {statistical.ber_log10:.2f}")
    else:
        from benches import training
        from model.duty import NOMINAL

        result = training.train(NOMINAL, BUILD / "training", [TRAINING_CASE])["cases"][0]
        label = (f"nominal plant, {TRAINING_CASE['i_ps']:g} ps on I, {TRAINING_CASE['q_ps']:g} ps on Q, "
                 f"register tap {TRAINING_CASE['tap']}, modulation code {TRAINING_CASE['mod']}, bias on")
        plot_training(result["trace"], label, DOC / "model_training.png")
        print(f"dcci = {result['dcci']}")
        print(f"dccq = {result['dccq']}")
        print(f"residual_i_ps = {result['residual_i_ps']:.3f}")
        print(f"residual_q_ps = {result['residual_q_ps']:.3f}")
        print(f"flags = {' '.join(result['flags']) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
