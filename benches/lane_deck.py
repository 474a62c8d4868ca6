import re

from benches.sim import ROOT, bits_of, includes, nodesets, powered_up, pwl

CIRCUITS = ROOT / "circuits"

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
# word changes LAUNCH after every falling edge of ck265. mux4 and cml_dff retime every lane on the
# falling edge of Q, which reaches them DCC_DELAY after the bench's edge. Through the tree and
# lvl_cml the lanes change between LANE_EARLIEST (fast_cold) and LANE_LATEST (slow_hot) after
# each ck1g edge, and any corner in between lands inside that range, so the falling edge of Q is
# placed in the middle of the gap that the range leaves in the 2.125 GHz period.
CK265_RISE = 0.25e-9
CK531_RISE = CK265_RISE + 0.61e-9
CK1G_RISE = CK265_RISE + 0.99e-9
# tx_logic launches d on the falling edge of a clk in phase with ck265, and LAUNCH is the middle of
# the flow's spread from that edge to the change at its ports.
LAUNCH = 0.89e-9
DATA_CHANGE = CK265_RISE - PERIOD_CK265 / 2 + LAUNCH
LANE_EARLIEST = 300e-12
LANE_LATEST = 596e-12
DCC_DELAY = 21e-12
Q_FALL = CK1G_RISE + (LANE_EARLIEST + LANE_LATEST + PERIOD_CKI) / 2 - DCC_DELAY
CKI_RISE = Q_FALL - 3 * UI
EDGE_0_100 = 50e-12
CML_SWING = 0.4

# Nodes of the kit buffers that drive d, and of their sources
BUFFER_NODES = re.compile(r"^(v\()?(bench|dr\d+|xdbuf\d+\..+?)\)?$")

# STATIC CODES
BIAS_CODE = 15
THRESHOLD_CODE = 32

# POWER-UP
# The power-up's step must follow the currents: while vcc passes 0.9 V the bias DAC's cascode
# current grows about 25 % in 10 ns, and a 300 ns step lost it at three corners. The power-up
# ends POWER_UP_HOLD after bias_en is up. The tail DAC's bias line, with some hundred pF, needs
# about 5 us more to settle, but the eye run's operating point settles it and every thermal node
# again: from a 5 us power-up it came within 0.01 mV of the one from 12 us at the four locked
# corners. Only the last few points are written, because a row holds every node of the lane.
POWER_UP_HOLD = 1.8e-6
POWER_UP_STEP = 10e-9
POWER_UP_SAVED = 3 * POWER_UP_STEP
POWER_UP_SHUNTS = (1e9, 1e7)
SHUNT = 1e9

# bias_en rises only after vcc is up, as the sequencer raises it. Without LATE_BIAS_ENABLE it
# ramps with vdd.
LATE_BIAS_ENABLE = True
BIAS_ENABLE_RAMP = 0.2e-6

# LATCH STATE AT THE START
# Q is low through the power-up, so the mux4 and cml_dff masters hold whatever the supplies' rise
# leaves them, balanced at slow_cold and fast_cold and half switched at tt and slow_hot, and the eye
# run's operating point found the same. The eye run then started with tmain up to 74 mV low, and
# tmain's rise with the first data lifted the tail DAC's bias line through the sinks' gate-drain
# capacitance: 0.46 mA more tail current at fast_cold, which the DAC's master takes back only over
# about 0.5 us. So the operating point holds every latch of both mux4s and the cml_dff at a zero, as
# a running clock leaves them, and they are let go at the start of the transient. A fall of Q inside
# the power-up stopped its 10 ns steps at fast_cold.
LATCH_NODES = re.compile(r"^xslice\.((xmuxm|xmuxt)\.(m[0-3]|s[0-3]|h[23])|xdff\.m|l3d)[pn]$")
LATCH_PAIRS = 22

# EYE RUN
# The transient starts at its own operating point, seeded by the power-up's end state, and
# writes that operating point to the log for the report. The bench runs the trapezoidal rule,
# because Gear lags on the far end at every cap tried. At the 1.5 ps cap the far-end wave stays
# within 1.2 mV and 0.05 ps of a Gear run at a 0.5 ps cap at fast_cold. Caps of 2 and 2.5 ps
# kept the printed figures within 1 mV and 0.3 ps for a fifth to a third fewer time points, but
# moved the far-end wave by 4.3 and 7.6 mV at its edges, so the cap stays at 1.5 ps.
SOLVER = "klu"
METHOD = "trap xmu=0.5"
TIME_STEP = 1e-12
MAX_STEP = 1.5e-12
INITIAL = "nodeset"

# The direct Newton solve from the nodesets never converged at any corner and cost some 40 s
# before gmin stepping, so the operating point starts with gmin stepping.
OPERATING_POINT_OPTIONS = ".options noopiter"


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


def slice_ports():
    return (["vcc", "vdd", "gnd", "iref"] + [f"d{index}" for index in range(32)]
            + ["ck265", "ck531", "ck1g", "cki_p", "cki_n", "ckq_p", "ckq_n", "ckw"]
            + [f"mod{index}" for index in range(4)] + [f"tap{index}" for index in range(3)]
            + [f"bias{index}" for index in range(4)] + ["bias_en"]
            + [f"dcci{index}" for index in range(5)] + [f"dccq{index}" for index in range(5)]
            + [f"thr{index}" for index in range(6)] + ["outp", "outn", "cmp"])


def lane_circuit(env, sent, codes, solver=None, buffers=True):
    vdd, vcc = env["vdd"], env["vcc"]
    solver = SOLVER if solver is None else solver
    lines = [f"* lane {env['corner']}", includes(env),
             f".include {CIRCUITS}/ser_tree.sp",
             f".include {CIRCUITS}/tx_slice.sp",
             f".include {ROOT}/benches/channel_ladder.sp", "",
             f".options method={METHOD}",
             f".options {solver}",
             f".options rshunt={SHUNT:g}", "",
             "* SUPPLIES",
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
    if buffers:
        lines.append("vbench bench 0 {vdd}")
    lines += ["iiref vdd iref 100u", ""]

    lines.append("* STATIC CODES")
    buses = {"mod": bits_of(codes["mod"], 4), "tap": bits_of(codes["tap"], 3),
             "bias": bits_of(BIAS_CODE, 4), "dcci": bits_of(codes["dcci"], 5),
             "dccq": bits_of(codes["dccq"], 5), "thr": bits_of(THRESHOLD_CODE, 6)}
    for bus, values in buses.items():
        for index, bit in enumerate(values):
            lines.append(f"v{bus}{index} {bus}{index} 0 {vdd * bit}")
    lines += [f"vbias_en bias_en 0 {vdd}", ""]

    lines.append("* DATA WORDS THROUGH KIT BUFFERS" if buffers else "* DATA WORDS")
    words = len(sent) // 32
    for index in range(32):
        stream = [int(sent[32 * word + index]) for word in range(words)]
        source = data_source(stream, DATA_CHANGE, PERIOD_CK265, vdd, EDGE_0_100)
        if buffers:
            lines.append(f"vdr{index} dr{index} 0 {source}")
            lines.append(f"Xdbuf{index} d{index} dr{index} bench gnd sg13g2_buf_2")
        else:
            lines.append(f"vdr{index} d{index} 0 {source}")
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
    lines.append("Xslice " + " ".join(slice_ports()) + " tx_slice")
    lines += ["rcmp cmp gnd 1meg", ""]

    lines += ["* CHANNEL AND FAR END",
              "Xflexp outp farp gnd flex50", "Xflexn outn farn gnd flex50",
              "Xesdfarp farp vcc gnd pad_esd", "Xesdfarn farn vcc gnd pad_esd",
              "rfarp farp vcc 50", "rfarn farn vcc 50", ""]
    return lines


def late_enable(lines, vdd, start):
    # bias_en held low until start, then ramped to vdd
    end = start + BIAS_ENABLE_RAMP
    return [f"vbias_en bias_en 0 PWL(0 0 {start * 1e9:g}n 0 {end * 1e9:g}n {vdd})"
            if line.startswith("vbias_en ") else line for line in lines]


def without_buffers(state):
    """A node state without the nodes of the kit buffers and their sources."""
    return {name: value for name, value in state.items() if not BUFFER_NODES.match(name)}


def power_up_stop(vdd_ramp, vcc_ramp):
    return vdd_ramp + vcc_ramp + BIAS_ENABLE_RAMP + POWER_UP_HOLD


def power_up_deck(env, circuit, vdd_ramp, vcc_ramp, shunt):
    # The power-up keeps Gear, whose damping suits its 10 ns steps over the supply ramps.
    options = {".options rshunt=": f".options rshunt={shunt:g}", ".options method=": ".options method=gear"}
    lines = [next((value for key, value in options.items() if line.startswith(key)), line)
             for line in powered_up(circuit, vdd_ramp, vcc_ramp)]
    if LATE_BIAS_ENABLE:
        lines = late_enable(lines, env["vdd"], vdd_ramp + vcc_ramp)
    stop = power_up_stop(vdd_ramp, vcc_ramp)
    saved_from = stop - POWER_UP_SAVED
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "listing e > lane_listing.txt",
              f"tran {POWER_UP_STEP * 1e9:g}n {stop * 1e6:g}u {saved_from * 1e6:g}u "
              f"{POWER_UP_STEP * 1e9:g}n uic",
              "wrdata lane_power_up.txt all", "rusage all", "echo \"lane_power_up_done\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def latch_pins(start):
    """.ic lines that hold each latch pair at a zero: p at the low level, n at vcc."""
    pairs = {}
    for name, value in start.items():
        if LATCH_NODES.match(name):
            pairs.setdefault(name[:-1], {})[name[-1]] = value
    if len(pairs) != LATCH_PAIRS or any(len(sides) != 2 for sides in pairs.values()):
        raise ValueError(f"the starting state holds {len(pairs)} latch pairs, {LATCH_PAIRS} expected")
    if "vcc" not in start:
        raise ValueError("the starting state holds no vcc")
    # The two loads of a pair carry the tail between them, so their drops add to the same sum
    lines = []
    for base, sides in sorted(pairs.items()):
        low = sides["p"] + sides["n"] - start["vcc"]
        lines.append(f".ic v({base}p)={low:.6f} v({base}n)={start['vcc']:.6f}")
    return lines


def eye_deck(circuit, start, stop, saved, stress_nodes, max_step=None, initial=None, currents=()):
    max_step = MAX_STEP if max_step is None else max_step
    initial = INITIAL if initial is None else initial
    stress = " ".join(f"v({node})" for node in stress_nodes)
    if initial == "ic":
        seeds = [line.replace(".nodeset", ".ic", 1) for line in nodesets(start)]
        options = " uic"
    else:
        seeds = nodesets({name: value for name, value in start.items() if not LATCH_NODES.match(name)})
        seeds += latch_pins(start)
        options = ""
    extra = [name for name in (stress, " ".join(currents)) if name]
    lines = circuit + [OPERATING_POINT_OPTIONS] + seeds + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(saved + extra),
        f"tran {TIME_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p{options}",
        "wrdata lane_wave.txt " + " ".join(saved)]
    if stress:
        lines.append("wrdata lane_stress.txt " + stress)
    if currents:
        lines.append("wrdata lane_currents.txt " + " ".join(currents))
    lines += ["rusage all", "echo \"lane_transient_done\"", ".endc", ".end", ""]
    return "\n".join(lines)
