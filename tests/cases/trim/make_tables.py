#!/usr/bin/env python3
"""Writes the VOUT-against-code tables of the trim search tests into this folder."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
STEP = 1.9e-3


def straight(crossing):
    """VOUT falling one step a code and crossing 1.8 V at the code 'crossing'."""
    return {code: 1.8 + (crossing - code) * STEP for code in range(32)}


def write(name, note, table, lines=None):
    rows = lines if lines is not None else [f"{code} {table[code]:.7f}" for code in sorted(table)]
    text = f"# {note}; written by make_tables.py\ncode vout\n" + "\n".join(rows) + "\n"
    (HERE / name).write_text(text)


write("straight.txt", "crossing 1.8 V at code 17.3, so the search's code 17 is nearer", straight(17.3))
write("neighbour.txt", "crossing at code 17.8, so the next code, 18, is nearer", straight(17.8))
write("above.txt", "every code above 1.8 V", straight(40))
write("below.txt", "every code below 1.8 V", straight(-5))

# 1.75 V and 1/128 V are exact in binary, so the two distances are equal
tie = {code: 1.75 + (17.5 - code) * 2 ** -6 for code in range(32)}
write("tie.txt", "codes 17 and 18 equally far from 1.75 V", tie)

glitch = straight(17.3)
glitch[24] = 1.8012
write("glitch.txt", "crossing at code 17.3 with code 24 reading above 1.8 V", glitch)

rows = [f"{code} {value:.7f}" for code, value in straight(17.3).items()]
write("missing.txt", "code 5 left out", None, rows[:5] + rows[6:])
write("garbled.txt", "a line with a third field", None, rows[:9] + ["9 1.81 x"] + rows[10:])
write("nan.txt", "code 12 not a number", None, rows[:12] + ["12 nan"] + rows[13:])
write("twice.txt", "code 7 twice", None, rows[:8] + [rows[7]] + rows[8:])
