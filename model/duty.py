import json
import math
from pathlib import Path

import numpy as np
from scipy import linalg

# LINE RATE
UI = 1.0 / 8.5e9
WORD = 64 * UI
PERIOD = 4 * UI  # cki and ckq
SLICES = 27  # tail slices shared by the main and tap pairs

# SIZES OF THE CODE TABLES
TRIM_CODES = 32
TRIM_MIDDLE = 16
LEVEL_CODES = 16
THRESHOLD_CODES = 64


# NOMINAL PLANT
def _nominal():
    modulation = [3.5e-3 + 9.5e-3 * code / 15 for code in range(LEVEL_CODES)]
    bias = [4.6e-3 + 0.4e-3 * code for code in range(LEVEL_CODES)]
    load = 25.0  # 50 ohm back-termination in parallel with the 50 ohm line

    # Two RC sections of 40 ns, the second at ten times the first's impedance, load each other
    # and split into poles at 1.37 and 0.73 times 40 ns.
    section = 40e-9
    total = 2.1 * section
    spread = math.sqrt(total**2 - 4 * section**2)
    poles = [(total + spread) / 2, (total - spread) / 2]

    return {
        "ui_s": UI,
        "word_s": WORD,
        "trim_ps": {"i": [1.25 * (code - TRIM_MIDDLE) for code in range(TRIM_CODES)],
                    "q": [1.25 * (code - TRIM_MIDDLE) for code in range(TRIM_CODES)]},
        "level_one_v": [current * load for current in modulation],
        "level_zero_v": [-current * load for current in modulation],
        "bias_shift_v": [-current * load for current in bias],  # bias_dac sinks from outp
        "rc_gain": 0.8,
        "rc_tau_s": poles,
        "threshold_v": [-64e-3 + 2e-3 * code for code in range(THRESHOLD_CODES)],
        "offset_v": 0.0,
    }


NOMINAL = _nominal()


# PARAMETER CHECKS
def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"duty plant parameter {name} is not a finite number: {value!r}")
    return float(value)


def _table(value, name, length):
    if not isinstance(value, (list, tuple)) or len(value) != length:
        raise ValueError(f"duty plant parameter {name} must hold {length} numbers")
    return [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def check(params):
    """Checked copy of a parameter dict; a missing, extra or malformed entry raises ValueError."""
    if not isinstance(params, dict):
        raise ValueError("duty plant parameters must be a dict")
    missing = sorted(set(NOMINAL) - set(params))
    if missing:
        raise ValueError(f"duty plant parameters lack {', '.join(missing)}")
    unknown = sorted(set(params) - set(NOMINAL))
    if unknown:
        raise ValueError(f"unknown duty plant parameters {', '.join(unknown)}")

    trim = params["trim_ps"]
    if not isinstance(trim, dict) or set(trim) != {"i", "q"}:
        raise ValueError("duty plant parameter trim_ps must hold exactly the tables i and q")
    checked = {
        "ui_s": _number(params["ui_s"], "ui_s"),
        "word_s": _number(params["word_s"], "word_s"),
        "trim_ps": {clock: _table(trim[clock], f"trim_ps.{clock}", TRIM_CODES) for clock in ("i", "q")},
        "level_one_v": _table(params["level_one_v"], "level_one_v", LEVEL_CODES),
        "level_zero_v": _table(params["level_zero_v"], "level_zero_v", LEVEL_CODES),
        "bias_shift_v": _table(params["bias_shift_v"], "bias_shift_v", LEVEL_CODES),
        "rc_gain": _number(params["rc_gain"], "rc_gain"),
        "rc_tau_s": _table(params["rc_tau_s"], "rc_tau_s", 2),
        "threshold_v": _table(params["threshold_v"], "threshold_v", THRESHOLD_CODES),
        "offset_v": _number(params["offset_v"], "offset_v"),
    }
    for name in ("ui_s", "word_s", "rc_gain"):
        if checked[name] <= 0:
            raise ValueError(f"duty plant parameter {name} must be positive")
    if min(checked["rc_tau_s"]) <= 0:
        raise ValueError("duty plant time constants must be positive")
    if not math.isclose(checked["word_s"], 64 * checked["ui_s"], rel_tol=1e-6):
        raise ValueError("word_s must be 64 UI")
    return checked


def from_json(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read duty plant parameters from {path}: {error}") from error
    return DutyPlant(params)


# PLANT
class DutyPlant:
    def __init__(self, params):
        self.params = check(params)
        self.period = 4 * self.params["ui_s"]
        self.i_ps = 0.0
        self.q_ps = 0.0
        self.last_bit = 0
        self.state = np.zeros(2)  # rc_avg sections, V at the comparator input
        self._averages = {}

        # exact discretisation of both poles over one word, input held
        slow, fast = self.params["rc_tau_s"]
        gain = self.params["rc_gain"]
        system = np.zeros((3, 3))
        system[0, 0] = -1 / slow
        system[0, 2] = gain / slow
        system[1, 0] = 1 / fast
        system[1, 1] = -1 / fast
        step = linalg.expm(system * self.params["word_s"])
        self._transition = step[:2, :2]
        self._input = step[:2, 2]

    from_json = staticmethod(from_json)

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.params, indent=1) + "\n")

    def inject(self, i_ps, q_ps):
        self.i_ps = _number(i_ps, "i_ps")
        self.q_ps = _number(q_ps, "q_ps")
        self._averages.clear()

    def residual_ps(self, dcci, dccq):
        trim = self.params["trim_ps"]
        return self.i_ps + trim["i"][_code(dcci, TRIM_CODES)], self.q_ps + trim["q"][_code(dccq, TRIM_CODES)]

    def slots(self, dcci, dccq):
        """Durations (s) of the mux4 slots L0..L3 with the trimmed I and Q clocks.

        Each duty error moves both edges of its clock by half the error in opposite directions.
        """
        error_i, error_q = (value * 1e-12 for value in self.residual_ps(dcci, dccq))
        quarter = self.period / 4
        return np.array([quarter + (error_i - error_q) / 2, quarter + (error_i + error_q) / 2,
                         quarter - (error_i - error_q) / 2, quarter - (error_i + error_q) / 2])

    def word_average(self, word, mod, tap, bias_on, bias, dcci, dccq, previous=0):
        """Mean pad differential (V) over a 64-bit word, bit 0 first, following a word that ended in previous."""
        key = (word, previous, mod, tap, bool(bias_on), bias, dcci, dccq)
        if key in self._averages:
            return self._averages[key]

        mod = _code(mod, LEVEL_CODES)
        tap = _code(tap, 8)
        one = self.params["level_one_v"][mod]
        zero = self.params["level_zero_v"][mod]
        middle = (one + zero) / 2
        half = (one - zero) / 2
        if bias_on:
            middle += self.params["bias_shift_v"][_code(bias, LEVEL_CODES)]

        # main pair carries bit k, tap pair bit k - 1 inverted
        weight = np.zeros(4)
        sign_before = 2 * previous - 1
        for k in range(64):
            sign = 2 * ((word >> k) & 1) - 1
            weight[k % 4] += ((SLICES - tap) * sign - tap * sign_before) / SLICES
            sign_before = sign
        durations = self.slots(dcci, dccq)
        average = middle + half * float(weight @ durations) / (16 * self.period)

        if len(self._averages) > 4096:
            self._averages.clear()
        self._averages[key] = average
        return average

    def pattern_average(self, pattern, mod, tap, bias_on, bias, dcci, dccq):
        """Mean pad differential for a repeating pattern given as a string, first sent bit first ("1100")."""
        if not pattern or len(pattern) > 64 or 64 % len(pattern) or set(pattern) - {"0", "1"}:
            raise ValueError(f"pattern must be a string of 0 and 1 whose length divides 64, got {pattern!r}")
        word = repeat(pattern)
        return self.word_average(word, mod, tap, bias_on, bias, dcci, dccq, previous=(word >> 63) & 1)

    def clock(self, word, mod, tap, bias_on, bias, dcci, dccq, thr):
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < 2**64:
            raise ValueError(f"word {word!r} is not a 64-bit unsigned value")
        word = int(word)
        average = self.word_average(word, mod, tap, bias_on, bias, dcci, dccq, self.last_bit)
        self.last_bit = (word >> 63) & 1
        self.state = self._transition @ self.state + self._input * average
        trip = self.params["threshold_v"][_code(thr, THRESHOLD_CODES)] + self.params["offset_v"]
        return int(self.state[1] > self.params["rc_gain"] * trip)

    @property
    def comparator_input(self):
        return float(self.state[1])


def repeat(pattern):
    """64-bit word of a repeated pattern, first sent bit in bit 0."""
    bits = (pattern * (64 // len(pattern)))[:64]
    return sum(1 << k for k, bit in enumerate(bits) if bit == "1")


def _code(value, count):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ValueError(f"code {value!r} outside 0..{count - 1}")
    return int(value)
