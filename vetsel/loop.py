"""State of the array's cells in the operating points of the loop bench."""
import re

import numpy as np

from vetsel.measure import MeasureError

CELLS = 256
STATE = re.compile(r"^state code (\S+) load (\S+) row (\d+) col (\d+) q (\S+) qb (\S+) vdda (\S+)\s*$")


def read_states(log):
    """{(code, load): {(row, col): (q, qb, vdda)}} from the bench's state lines.

    Every case must give each of the 256 cells exactly once, and a line that starts as a state
    line but does not parse is an error.
    """
    cases = {}
    for number, line in enumerate(log.splitlines(), start=1):
        if not line.startswith("state "):
            continue
        match = STATE.match(line)
        if not match:
            raise MeasureError(f"line {number}: unparsed state line {line!r}")
        code, load, row, col, q, qb, vdda = match.groups()
        try:
            values = (float(q), float(qb), float(vdda))
            key = (int(code), float(load))
        except ValueError:
            raise MeasureError(f"line {number}: unparsed state line {line!r}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"line {number}: values that are not finite")
        cells = cases.setdefault(key, {})
        if (int(row), int(col)) in cells:
            raise MeasureError(f"line {number}: cell r{row}c{col} given twice in case {key}")
        cells[(int(row), int(col))] = values
    if not cases:
        raise MeasureError("no state lines")
    for key, cells in cases.items():
        if len(cells) != CELLS:
            raise MeasureError(f"case {key}: {len(cells)} cells, expected {CELLS}")
    return cases


def balanced_cells(cells, fraction=0.5):
    """Cells whose q and qb lie within fraction x VDDA of each other.

    A cell that holds data has one node at VDDA and the other at VSS, so its split is VDDA. A
    split under half of it is a cell near its balance point, drawing crowbar current.
    """
    return sum(1 for q, qb, vdda in cells.values() if abs(q - qb) < fraction * vdda)


def most_balanced(cases, code):
    """Largest count of balanced cells over the cases at the given code."""
    counts = [balanced_cells(cells) for (case_code, _), cells in cases.items() if case_code == code]
    if not counts:
        raise MeasureError(f"no case at code {code}")
    return max(counts)
