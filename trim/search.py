"""Trim search of ventrack: VOUT against code, the successive approximation and the trim figures."""

import math

CODES = 32
BITS = 5
RESET_CODE = 16
TARGET_V = 1.8


class TrimError(Exception):
    """A table or a reading that the trim figures cannot be made from."""


def read_table(path):
    """VOUT of every code from 'code vout' lines under a 'code vout' header; '#' starts a comment line."""
    try:
        text = open(path).read()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or lines[0][1] != ["code", "vout"]:
        raise TrimError(f"{path}: the first line is not 'code vout'")

    table = {}
    for number, fields in lines[1:]:
        try:
            if len(fields) != 2:
                raise ValueError
            code, vout = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: expected a code and a VOUT, got '{' '.join(fields)}'") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        if code in table:
            raise TrimError(f"{path}:{number}: code {code} appears twice")
        table[code] = vout
    return checked(table, path)


def checked(table, where):
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise TrimError(f"{where}: no VOUT for code {', '.join(map(str, missing[:4]))}")
    for code in range(CODES):
        if not math.isfinite(table[code]):
            raise TrimError(f"{where}: VOUT of code {code} is not a number")
    return table


def successive_approximation(vout, target=TARGET_V):
    """Five writes from the top bit down; a higher code lowers VOUT, so a bit is kept while
    VOUT stays at or above the target. Returns the code and the codes written, in order."""
    code = 0
    written = []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        written.append(trial)
        if reading(vout, trial) >= target:
            code = trial
    return code, written


def nearer_neighbour(vout, code, target=TARGET_V):
    """The search's code or the next one up, whichever is nearer the target; a tie keeps the
    search's code. The last step of a plain search can leave a whole LSB (DR21)."""
    if code + 1 < CODES and abs(reading(vout, code + 1) - target) < abs(reading(vout, code) - target):
        return code + 1
    return code


def trim_code(vout, target=TARGET_V):
    code, written = successive_approximation(vout, target)
    return nearer_neighbour(vout, code, target), written


def reading(vout, code):
    try:
        value = vout[code]
    except (KeyError, IndexError):
        raise TrimError(f"no VOUT for code {code}") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"VOUT of code {code} is not a number")
    return value


def worst_error_mv(values, target=TARGET_V):
    """The largest |VOUT - target| over the loads, in mV."""
    values = list(values)
    if not values:
        raise TrimError("no VOUT to judge")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"VOUT {value!r} is not a number")
    return max(abs(value - target) for value in values) * 1e3


def range_pct(reset_v, top_v, bottom_v):
    """Range above and below the reset code, from codes 0 and 31, in % of the reset code's VOUT."""
    for name, value in (("code 16", reset_v), ("code 0", top_v), ("code 31", bottom_v)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"VOUT of {name} is {value!r}")
    return (top_v - reset_v) / reset_v * 100, (reset_v - bottom_v) / reset_v * 100


def step_figures(table):
    """The mean step (LSB) in % of the reset code's VOUT and the largest |step - 1 LSB| in LSB."""
    table = checked(table, "trim table")
    lsb_v = (table[0] - table[CODES - 1]) / (CODES - 1)
    if lsb_v <= 0:
        raise TrimError(f"VOUT of code 0 ({table[0]:.6f} V) is not above that of code 31 ({table[CODES - 1]:.6f} V)")
    steps = [table[code] - table[code + 1] for code in range(CODES - 1)]
    dnl = max(abs(step / lsb_v - 1) for step in steps)
    return lsb_v / table[RESET_CODE] * 100, dnl
