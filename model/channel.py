import re
import subprocess
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
import skrf
from scipy import constants, optimize

ROOT = Path(__file__).resolve().parent.parent
LADDER_PATH = ROOT / "benches" / "channel_ladder.sp"
PLOT_PATH = ROOT / "doc" / "channel_loss.png"

# FLEX LINE
Z0 = 50.0  # line and reference impedance per side, ohm
EPS_R = 3.4  # polyimide around the strip
TAN_DELTA = 0.005
SIGMA = 5.8e7  # copper, S/m
WIDTH = 50e-6  # strip width, m
THICKNESS = 12e-6  # strip thickness, m
NYQUIST = 4.25e9
LOSS_DB = 4.0

# LADDER
SECTIONS = 12
LADDER_DELAY = 60e-12
BRANCH_POLES = (100e6, 700e6, 4e9, 25e9)  # Hz
FIT_BAND = (10e6, 20e9)

# PULSE
UI = 1 / 8.5e9
RISE = 5e-12  # 0 to 100 %, both in the FFT and in the ngspice source


@dataclass(frozen=True)
class Line:
    r_dc: float  # ohm/m
    r_skin: float  # ohm/(m sqrt(Hz))
    l_ext: float  # H/m
    c: float  # F/m
    tan_delta: float
    length: float  # m


def stripline(length):
    speed = constants.c / np.sqrt(EPS_R)
    # The two faces of the strip and the return in the planes are lumped into one surface of the strip's width.
    surface = np.sqrt(np.pi * constants.mu_0 / SIGMA)
    return Line(
        r_dc=1 / (SIGMA * WIDTH * THICKNESS),
        r_skin=surface / WIDTH,
        l_ext=Z0 / speed,
        c=1 / (Z0 * speed),
        tan_delta=TAN_DELTA,
        length=length,
    )


@cache
def flex():
    def excess(length):
        return differential_loss_db(NYQUIST, stripline(length)) - LOSS_DB

    return stripline(optimize.brentq(excess, 1e-3, 1.0, xtol=1e-9))


def delay(line=None):
    line = line or flex()
    return line.length * np.sqrt(line.l_ext * line.c)


# PER-UNIT-LENGTH EQUATIONS
def internal_impedance(freq, line):
    """Skin effect with a smooth transition from r_dc to r_skin sqrt(f), and its internal inductance."""
    freq = np.asarray(freq, dtype=float)
    return np.sqrt(line.r_dc**2 + 2j * freq * line.r_skin**2)


def series_impedance(freq, line):
    return 2j * np.pi * np.asarray(freq) * line.l_ext + internal_impedance(freq, line)


def shunt_admittance(freq, line):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return omega * line.c * (line.tan_delta + 1j)


def rlgc(freq, line=None):
    line = line or flex()
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    impedance = series_impedance(freq, line)
    admittance = shunt_admittance(freq, line)
    return impedance.real, impedance.imag / omega, admittance.real, admittance.imag / omega


# NETWORK
def abcd(freq, line=None):
    line = line or flex()
    impedance = series_impedance(freq, line) * line.length
    admittance = shunt_admittance(freq, line) * line.length
    theta = np.sqrt(impedance * admittance)
    safe = np.where(theta == 0, 1, theta)
    sinhc = np.where(theta == 0, 1, np.sinh(safe) / safe)
    matrix = np.empty(theta.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = np.cosh(theta)
    matrix[..., 0, 1] = impedance * sinhc
    matrix[..., 1, 0] = admittance * sinhc
    matrix[..., 1, 1] = np.cosh(theta)
    return matrix


def line_network(freq, line=None):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd(freq, line), z0=Z0), z0=Z0, name="flex50")


def differential_loss_db(freq, line=None):
    """Both lines are uncoupled, so the differential loss on 100 ohm equals one line's loss on 50 ohm."""
    s21 = line_network(freq, line).s[:, 1, 0]
    loss = -20 * np.log10(np.abs(s21))
    return loss if np.ndim(freq) else float(loss[0])


# PULSE FROM S21
def pulse_spectrum(freq, ui, rise):
    return ui * np.sinc(freq * ui) * np.sinc(freq * rise) * np.exp(-1j * np.pi * freq * (ui + rise))


def pulse_response(ui=UI, rise=RISE, step=0.5e-12, span=16e-9, line=None):
    """Load voltage for a 1 V trapezoid (width ui at half height) from a 50 ohm source, both ends 50 ohm."""
    count = int(round(span / step))
    freq = np.fft.rfftfreq(count, step)
    s21 = line_network(freq, line).s[:, 1, 0]
    volts = np.fft.irfft(pulse_spectrum(freq, ui, rise) * s21 / 2, count) / step
    return np.arange(count) * step, volts


# LADDER
def loss_term(freq, line):
    """Propagation constant per metre above the lossless line and the DC resistance, to first order."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    skin = internal_impedance(freq, line) - line.r_dc
    dielectric = shunt_admittance(freq, line) - 1j * omega * line.c
    return skin / (2 * Z0) + Z0 * dielectric / 2


def fit_branches(line=None):
    """Fit s a0 + sum a_k s / (s + w_k) to the loss term, with every coefficient positive (1/m, a0 in s/m)."""
    line = line or flex()
    freq = np.geomspace(*FIT_BAND, 400)
    s = 2j * np.pi * freq
    columns = np.array([s] + [s / (s + 2 * np.pi * pole) for pole in BRANCH_POLES]).T
    target = loss_term(freq, line)
    coefficients, _ = optimize.nnls(
        np.vstack([columns.real, columns.imag]), np.concatenate([target.real, target.imag])
    )
    return coefficients[0], coefficients[1:]


def ladder_values(line=None):
    """Element values of one section of the ladder.

    The loss term P is split evenly between a series impedance Z0 P and a shunt admittance P / Z0, so every
    section stays matched to Z0 although its L and C are cut down to the ladder's short delay. With R(f) in
    series and G(f) in shunt instead, the ladder is far from Z0 wherever R nears the reduced wL, and its
    pulse peak is about 3 % high.
    """
    line = line or flex()
    share = LADDER_DELAY / delay(line)
    section = line.length / SECTIONS
    inductive, branches = fit_branches(line)
    return {
        "r_dc": line.r_dc * section,
        "l_series": (share * line.l_ext + Z0 * inductive) * section,
        "c_shunt": (share * line.c + inductive / Z0) * section,
        "branches": [
            {"r_series": Z0 * a * section, "l_series": Z0 * a * section / (2 * np.pi * pole),
             "g_shunt": a * section / Z0, "c_shunt": a * section / Z0 / (2 * np.pi * pole)}
            for a, pole in zip(branches, BRANCH_POLES)
        ],
    }


def write_ladder(path=LADDER_PATH, line=None):
    line = line or flex()
    values = ladder_values(line)
    branches = values["branches"]
    nodes = ["in"] + [f"n{index}" for index in range(1, SECTIONS)] + ["far"]
    lines = [
        "* flex50: one 50 ohm line of the channel flex, RLGC ladder and lossless delay",
        "* Generated by model/channel.py (python3 -m model.channel), not edited by hand.",
        f"* length {line.length * 100:.3f} cm, delay {delay(line) * 1e12:.2f} ps, "
        f"loss {differential_loss_db(NYQUIST, line):.3f} dB at {NYQUIST / 1e9:g} GHz",
        "",
        ".subckt flex50 in out ref",
        "* SHUNT BRANCHES",
    ]
    for index, node in enumerate(nodes):
        scale = 0.5 if index in (0, SECTIONS) else 1.0
        lines.append(f"c{index} {node} ref {values['c_shunt'] * scale:.6e}")
        for number, branch in enumerate(branches):
            middle = f"m{index}_{number}"
            lines.append(f"rm{index}_{number} {node} {middle} {1 / (branch['g_shunt'] * scale):.6e}")
            lines.append(f"cm{index}_{number} {middle} ref {branch['c_shunt'] * scale:.6e}")

    lines += ["", "* SERIES BRANCHES"]
    for index in range(SECTIONS):
        chain = [nodes[index], f"s{index}_r", f"s{index}_l"]
        chain += [f"s{index}_{number}" for number in range(len(branches) - 1)] + [nodes[index + 1]]
        lines.append(f"r{index} {chain[0]} {chain[1]} {values['r_dc']:.6e}")
        lines.append(f"l{index} {chain[1]} {chain[2]} {values['l_series']:.6e}")
        for number, branch in enumerate(branches):
            left, right = chain[2 + number], chain[3 + number]
            lines.append(f"rs{index}_{number} {left} {right} {branch['r_series']:.6e}")
            lines.append(f"ls{index}_{number} {left} {right} {branch['l_series']:.6e}")

    lines += ["", "* BULK DELAY"]
    lines.append(f"tdelay far ref out ref z0={Z0:g} td={(delay(line) - LADDER_DELAY) * 1e12:.4f}p rel=10")
    lines.append(".ends flex50")

    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    return text


# NGSPICE BENCHES
def bench_deck(ladder, source, analysis, output, vector):
    control = "\n".join(analysis)
    return f"""flex50 between 50 ohm terminations
.include {Path(ladder).resolve()}
vsource source 0 {source}
rsource source in {Z0:g}
xline in out 0 flex50
rload out 0 {Z0:g}
.control
set num_threads=1
{control}
set wr_singlescale
set wr_vecnames
wrdata {output} {vector}
quit
.endc
.end
"""


def read_wrdata(path, columns, minimum=100):
    """Read a wrdata file, refusing anything but the expected columns of finite numbers on a rising scale."""
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    if header != list(columns):
        raise ValueError(f"{path}: header {header!r}, expected {list(columns)!r}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: expected {len(columns)} columns, got {row!r}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {row!r}") from None
    if len(values) < minimum:
        raise ValueError(f"{path}: {len(values)} rows, expected at least {minimum}")
    data = np.array(values)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: scale not rising or values not finite")
    return data.T


def run_bench(folder, name, deck, columns, minimum):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with {run.returncode}, see {folder / name}.log")
    errors = [row for row in log.splitlines() if re.match(r"(error|.*fatal)", row, re.I)]
    if errors:
        raise RuntimeError(f"ngspice reported {errors[0]!r}, see {folder / name}.log")
    return read_wrdata(output, columns, minimum)


def simulate_pulse(folder, ladder=LADDER_PATH, ui=UI, rise=RISE, stop=3e-9, step=0.25e-12):
    source = f"pulse(0 1 0 {rise:.6e} {rise:.6e} {ui - rise:.6e} 1)"
    analysis = [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}"]
    deck = bench_deck(ladder, source, analysis, "pulse.txt", "v(out)")
    return run_bench(folder, "pulse", deck, ["time", "v(out)"], minimum=100)


def simulate_loss(folder, freq=NYQUIST, ladder=LADDER_PATH):
    # An ac source of 2 V into the matched bench makes v(out) equal to S21.
    analysis = [f"ac lin 1 {freq:.6e} {freq:.6e}", "let loss = -db(v(out))"]
    deck = bench_deck(ladder, "dc 0 ac 2", analysis, "loss.txt", "loss")
    return float(run_bench(folder, "loss", deck, ["frequency", "loss"], minimum=1)[1][0])


# PULSE COMPARISON
def compare_pulses(time, reference, candidate, ui=UI, cursors=3, search=20e-12):
    """Align the candidate on the reference by least squares and compare peak and cursors.

    Both pulses share the uniform time axis. Cursors are taken at the reference's peak and whole UIs after it.
    Errors are given as fractions of the reference peak, and shift is positive when the candidate is late.
    """
    step = time[1] - time[0]
    peak = int(np.argmax(reference))
    span = int(round(ui / step))
    window = slice(max(peak - 3 * span, 0), peak + (cursors + 3) * span)
    lags = np.arange(-int(round(search / step)), int(round(search / step)) + 1)
    misfit = [np.sum((np.interp(time[window] + lag * step, time, candidate) - reference[window]) ** 2) for lag in lags]
    shift = lags[int(np.argmin(misfit))] * step
    samples = time[peak] + np.arange(cursors) * ui
    height = reference[peak]
    return {
        "shift": shift,
        "peak": (candidate.max() - height) / height,
        "cursors": (np.interp(samples + shift, time, candidate) - np.interp(samples, time, reference)) / height,
    }


# PLOT
def plot(path=PLOT_PATH):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 10e9, 500)
    time, reference = pulse_response()
    with tempfile.TemporaryDirectory() as scratch:
        spice_time, spice_volts = simulate_pulse(scratch)
    ladder = np.interp(time, spice_time, spice_volts, left=np.nan, right=np.nan)

    figure, (loss_axis, pulse_axis) = plt.subplots(1, 2, figsize=(7.5, 2.8))
    loss_axis.plot(freq / 1e9, -differential_loss_db(freq), color="tab:blue")
    loss_axis.plot([NYQUIST / 1e9], [-differential_loss_db(NYQUIST)], "o", color="tab:red")
    loss_axis.annotate(f"{-LOSS_DB:g} dB at {NYQUIST / 1e9:g} GHz", (NYQUIST / 1e9, -LOSS_DB),
                       xytext=(5, 8), textcoords="offset points", fontsize=8)
    loss_axis.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB)", xlim=(0, 10), title="Differential insertion loss")

    shown = (time > delay() - 2 * UI) & (time < delay() + 6 * UI)
    pulse_axis.plot(time[shown] * 1e12, reference[shown], color="black", label="FFT of S21")
    pulse_axis.plot(time[shown] * 1e12, ladder[shown], "--", color="tab:orange", label="ladder, ngspice")
    pulse_axis.set(xlabel="time (ps)", ylabel="load voltage (V)", title="1 UI pulse, 1 V source, 50 ohm")
    pulse_axis.legend(fontsize=7)
    for axis in (loss_axis, pulse_axis):
        axis.grid(alpha=0.3)
        axis.title.set_fontsize(9)
        axis.tick_params(labelsize=8)
        axis.xaxis.label.set_fontsize(8)
        axis.yaxis.label.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    write_ladder()
    plot()
