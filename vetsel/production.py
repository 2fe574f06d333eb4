"""Production DRV analysis: DRV1 and DRV0 of every cell from the tester stream, and the mask."""
from dataclasses import dataclass

CODES = 32
FLOOR_MV = 100
STEP_MV = 16
CELLS = 256


class StreamError(ValueError):
    """A tester stream that does not describe a whole DRV test."""


def code_mv(code):
    return FLOOR_MV + STEP_MV * code


def tester_code(drv_mv):
    """The code that the tester reports for a retention voltage: the lowest code at or above it."""
    if drv_mv <= FLOOR_MV:
        return 0
    code = -(-(drv_mv - FLOOR_MV) // STEP_MV)
    return int(min(code, CODES))


@dataclass(frozen=True)
class Record:
    pattern: int  # 1 or 0, written before retention
    code: int  # retention level
    row: int
    bits: int  # 16 bits read back, bit c is column c


def drv_codes(records):
    """DRV1 and DRV0 codes of the 256 cells, cell = 16 x row + column.

    A cell's DRVp is the lowest code above every code at which it lost p, so a cell that never lost
    p sits at the floor (code 0). A cell that lost p at code 31 gets 32, above the range.
    """
    seen = {}
    for record in records:
        if record.pattern not in (0, 1) or not 0 <= record.code < CODES or not 0 <= record.row < 16:
            raise StreamError(f"record out of range: {record}")
        if not 0 <= record.bits < 1 << 16:
            raise StreamError(f"record bits out of range: {record}")
        key = (record.pattern, record.code, record.row)
        if key in seen:
            raise StreamError(f"record repeated: {record}")
        seen[key] = record.bits
    codes_seen = sorted({code for _, code, _ in seen})
    if not codes_seen:
        raise StreamError("empty stream")
    for pattern in (0, 1):
        for code in codes_seen:
            for row in range(16):
                if (pattern, code, row) not in seen:
                    raise StreamError(f"pattern {pattern} code {code} row {row} missing")
    drv = {0: [0] * CELLS, 1: [0] * CELLS}
    for (pattern, code, row), bits in seen.items():
        for column in range(16):
            held = (bits >> column) & 1 == pattern
            cell = 16 * row + column
            if not held:
                drv[pattern][cell] = max(drv[pattern][cell], code + 1)
    return drv[1], drv[0]


def select(drv1, drv0, count=128):
    """The mask: count cells, the most strongly biased first.

    Cells with min(DRV1, DRV0) at the floor come first, ranked by |DRV1 - DRV0|, then the others by
    the same difference. Cells whose measured difference is zero carry no measured bias, so they come
    last whatever their minimum. Returns the mask as a list of 256 bits and the number of selected
    cells with no measured difference.
    """
    if len(drv1) != CELLS or len(drv0) != CELLS:
        raise StreamError("DRV lists must have 256 cells")
    if not 0 < count <= CELLS:
        raise StreamError(f"cannot select {count} cells")

    def rank(cell):
        difference = abs(drv1[cell] - drv0[cell])
        return (difference == 0, min(drv1[cell], drv0[cell]) > 0, -difference, cell)

    chosen = sorted(range(CELLS), key=rank)[:count]
    mask = [0] * CELLS
    for cell in chosen:
        mask[cell] = 1
    unbiased = sum(1 for cell in chosen if drv1[cell] == drv0[cell])
    return mask, unbiased
