import math

import numpy as np

CODES = 16
THRESHOLD_CODES = 64

# A flagged code has no reading, so it enters the error figure beyond any difference the 6-bit
# search can report and fails the row.
RAIL_ERROR_LSB = 64.0


class SelftestError(ValueError):
    pass


# COMPUTED DIFFERENCE
def threshold_lsb(threshold_v):
    """Mean threshold step (V) over the 64 codes."""
    values = _finite("threshold_v", threshold_v, THRESHOLD_CODES)
    step = (values[-1] - values[0]) / (THRESHOLD_CODES - 1)
    if step <= 0:
        raise SelftestError("the threshold does not rise over the code range")
    return step


def computed_lsb(level_one_v, level_zero_v, threshold_v):
    """Nine-ones less seven-ones trip, in threshold LSB, for every modulation code.

    The averages of the two patterns differ by (one - zero) / 8 at the pads. The threshold is
    referred to the pads through rc_avg, so the divider gain is already inside its LSB.
    """
    one = _finite("level_one_v", level_one_v, CODES)
    zero = _finite("level_zero_v", level_zero_v, CODES)
    step = threshold_lsb(threshold_v)
    return [(high - low) / 8 / step for high, low in zip(one, zero)]


# READINGS
def decode(reading):
    """(difference, rail) from the SELFTEST register, the difference in two's complement."""
    if isinstance(reading, bool) or not isinstance(reading, (int, np.integer)) or not 0 <= reading < 256:
        raise SelftestError(f"SELFTEST reading {reading!r} is not a byte")
    difference = int(reading) & 0x7F
    if difference & 0x40:
        difference -= 0x80
    return difference, bool(reading & 0x80)


def error_lsb(reported, rails, computed):
    """Largest |reported - computed| over the codes, a flagged code counting RAIL_ERROR_LSB."""
    computed = _finite("computed", computed)
    if not computed:
        raise SelftestError("no code to judge")
    if len(reported) != len(computed) or len(rails) != len(computed):
        raise SelftestError(f"{len(reported)} readings and {len(rails)} flags for {len(computed)} codes")
    errors = []
    for code, (value, rail, expected) in enumerate(zip(reported, rails, computed)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise SelftestError(f"reading of code {code} is not an integer: {value!r}")
        if not isinstance(rail, (bool, np.bool_)):
            raise SelftestError(f"rail flag of code {code} is not a bool: {rail!r}")
        errors.append(RAIL_ERROR_LSB if rail else abs(int(value) - expected))
    return max(errors)


def scan(result, codes=CODES):
    """Differences and rail flags by code from one self-test case that ran the codes 0 to codes - 1."""
    if not isinstance(result, dict):
        raise SelftestError("self-test result is not a record")
    if result.get("error"):
        raise SelftestError(f"self-test case did not finish: {result['error']}")
    if result.get("codes") != list(range(codes)):
        raise SelftestError(f"self-test ran codes {result.get('codes')}, not 0 to {codes - 1}")
    if result.get("forced_ok") is not True:
        raise SelftestError("the slice did not run at tap 0, bias off and the register's code while busy")
    readings = result.get("readings")
    if not isinstance(readings, list) or len(readings) != codes:
        raise SelftestError(f"self-test gave no reading for each of the {codes} codes")
    decoded = [decode(reading) for reading in readings]
    return [value for value, _ in decoded], [rail for _, rail in decoded]


def figures(result, plant):
    """selftest_error_lsb, the rail count and the scan for the codes 0 to 15 of one corner."""
    reported, rails = scan(result)
    computed = computed_lsb(plant["level_one_v"], plant["level_zero_v"], plant["threshold_v"])
    values = {"selftest_error_lsb": error_lsb(reported, rails, computed),
              "selftest_rail_codes": sum(rails)}
    for code in range(CODES):
        values[f"selftest_code{code:02d}_lsb"] = reported[code]
        values[f"selftest_computed_code{code:02d}_lsb"] = computed[code]
    return values


def _finite(name, values, count=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise SelftestError(f"{name} is not a list")
    if count is not None and len(values) != count:
        raise SelftestError(f"{name} holds {len(values)} values, {count} expected")
    result = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise SelftestError(f"{name}[{index}] is not a finite number: {value!r}")
        result.append(float(value))
    return result
