import math
from dataclasses import dataclass

import numpy as np

SLICES = 27
TRIM_MIDDLE = 16


@dataclass
class Law:
    codes: np.ndarray
    values: np.ndarray
    slope: float  # one LSB, value a code
    intercept: float
    inl: np.ndarray  # LSB, from the least-squares line
    dnl: np.ndarray  # LSB, one a step
    steps: np.ndarray
    rising_steps: int

    @property
    def monotonic(self):
        return self.rising_steps == self.steps.size

    def at(self, code):
        return self.intercept + self.slope * code


def _table(codes, values, least):
    try:
        codes = np.asarray(codes, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("DAC sweep is not numeric") from error
    if codes.ndim != 1 or codes.shape != values.shape or codes.size < least:
        raise ValueError(f"DAC sweep needs codes and values of the same length, at least {least}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise ValueError("DAC sweep holds a value that is not finite")
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) != 1):
        raise ValueError("DAC sweep codes must be consecutive integers in rising order")
    return codes.astype(int), values


def fit(codes, values):
    """Least-squares line through a DAC sweep, with INL and DNL in units of its slope."""
    codes, values = _table(codes, values, 3)
    slope, intercept = np.polyfit(codes, values, 1)
    if abs(slope) * (codes.size - 1) <= 1e-9 * np.abs(values).max():
        raise ValueError("DAC sweep is flat")
    steps = np.diff(values)
    return Law(codes=codes, values=values, slope=float(slope), intercept=float(intercept),
               inl=(values - (intercept + slope * codes)) / slope, dnl=steps / slope - 1, steps=steps,
               rising_steps=int(np.sum(steps > 0)))


# SWEEPS OF THE SLICE
def modulation(currents_a):
    return fit(np.arange(len(currents_a)), currents_a)


def bias(currents_a):
    return fit(np.arange(len(currents_a)), currents_a)


def deemphasis_db(tap, slices=SLICES):
    return 20 * math.log10(slices / (slices - 2 * tap))


def deemphasis(db):
    """Law of the tap share 2t/27, which is linear in the code where the decibels are not."""
    db = np.asarray(db, dtype=float)
    return fit(np.arange(db.size), 1 - 10 ** (-db / 20))


def trim(high_time_ps):
    """Law of a trim sweep by code, 32 codes of high-time change against code 16."""
    return fit(np.arange(len(high_time_ps)), high_time_ps)


def trim_reach(high_time_ps):
    """Reach below and above code 16 and the largest step, all in ps."""
    _, values = _table(np.arange(len(high_time_ps)), high_time_ps, TRIM_MIDDLE + 2)
    return {"low": float(values[TRIM_MIDDLE] - values[0]), "high": float(values[-1] - values[TRIM_MIDDLE]),
            "max_step": float(np.abs(np.diff(values)).max())}


# LEVELS BY CODE
def levels(currents_a, mission, one_v, zero_v):
    """Pad levels of every modulation code from the levels at the mission code, in proportion to the current.

    The middle of the two levels is kept, because it comes from the termination and not from the tail.
    """
    currents = np.asarray(currents_a, dtype=float)
    if not 0 <= mission < currents.size or not currents[mission] > 0:
        raise ValueError(f"mission code {mission} has no positive current")
    middle = (one_v + zero_v) / 2
    half = (one_v - zero_v) / 2 * currents / currents[mission]
    return list(middle + half), list(middle - half)
