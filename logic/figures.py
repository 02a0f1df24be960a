"""Readers of the trim logic's tool outputs, each raising FigureError on a missing or garbled line."""

import math
import re


class FigureError(Exception):
    pass


TB_FIGURES = ("failures", "unknown_outputs")


def testbench_figures(text):
    """failures and unknown_outputs from the testbench's two last lines, each once."""
    figures = {}
    for name in TB_FIGURES:
        found = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
        if len(found) != 1:
            raise FigureError(f"the testbench printed {len(found)} lines '{name} = N', not one")
        if not re.fullmatch(r"\d+", found[0]):
            raise FigureError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    return figures


def worst_slacks(text):
    """Setup (max) and hold (min) worst slack in ns from OpenSTA's report_worst_slack."""
    slacks = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FigureError(f"{len(found)} lines 'worst slack {kind}' in the STA output, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"'worst slack {kind} {found[0]}' is not a number") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FigureError(f"worst slack {kind} is {found[0]}: no constrained path")
        slacks[key] = value
    return slacks


def route_violations(log_text):
    """Violations left after the last iteration of detailed routing (TritonRoute's log)."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not found:
        raise FigureError("no 'Number of violations' line in the detailed routing log")
    return int(found[-1])


def die_area_um2(def_text):
    """Area of the DEF's DIEAREA rectangle in um^2."""
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    corners = re.findall(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M)
    if len(units) != 1 or len(corners) != 1:
        raise FigureError("the DEF has no single UNITS line and rectangular DIEAREA")
    x0, y0, x1, y1 = (int(v) for v in corners[0])
    scale = int(units[0])
    area = (x1 - x0) * (y1 - y0) / scale**2
    if area <= 0:
        raise FigureError(f"the DIEAREA {corners[0]} is empty")
    return area
