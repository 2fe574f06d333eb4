"""DRV of the critical row: butterfly DRVs, the stepped codes around them, the transient DRVs."""
import numpy as np

from vetsel.measure import MeasureError, butterfly_lobes, retention_voltage
from vetsel.production import CODES, FLOOR_MV, STEP_MV, code_mv

NEAREST = 8


def butterfly_drv(levels_mv, curves, closed_mv=1.0):
    """DRV1 and DRV0 in mV of one cell from butterflies at several array supplies.

    curves maps each level to (forced_q, qb_of_q, forced_qb, q_of_qb), all in mV. A lobe of
    closed_mv or less counts as closed, since two curves that meet at one point still give a
    sliver of separation between sweep points.
    """
    lobes = [butterfly_lobes(*curves[level]) for level in levels_mv]
    drv1 = retention_voltage(levels_mv, [lobe[0] for lobe in lobes], floor=closed_mv)
    drv0 = retention_voltage(levels_mv, [lobe[1] for lobe in lobes], floor=closed_mv)
    return drv1, drv0


def stepped_codes(drvs_mv):
    """The union over cells of the eight codes nearest each cell's DRV, highest first.

    A DRV under the floor counts as the floor.
    """
    if len(drvs_mv) == 0:
        raise MeasureError("no cells")
    chosen = set()
    codes = np.arange(CODES)
    for drv in drvs_mv:
        distance = np.abs(FLOOR_MV + STEP_MV * codes - max(drv, FLOOR_MV))
        chosen.update(int(code) for code in codes[np.argsort(distance, kind="stable")[:NEAREST]])
    return sorted(chosen, reverse=True)


def transient_drv(held):
    """The lowest stepped code from which a cell holds at every higher stepped code, in mV.

    held maps each stepped code to whether the cell kept its pattern there. A cell that lost it at the
    highest stepped code gets one step above that code.
    """
    if not held:
        raise MeasureError("no stepped codes")
    drv_code = None
    for code in sorted(held, reverse=True):
        if not held[code]:
            break
        drv_code = code
    if drv_code is None:
        return code_mv(max(held) + 1)
    return code_mv(drv_code)


def error_steps(transient_mv, butterfly_mv):
    """|DRV(transient) - DRV(butterfly)| in codes, a butterfly DRV under the floor counting as it."""
    return abs(transient_mv - max(butterfly_mv, FLOOR_MV)) / STEP_MV


def bracketed(codes, butterfly_mv):
    """Whether the butterfly DRV lies within one step of the stepped codes' span."""
    drv = max(butterfly_mv, FLOOR_MV)
    return code_mv(min(codes)) - STEP_MV <= drv <= code_mv(max(codes)) + STEP_MV
