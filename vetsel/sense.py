"""Input offset of a latch sense amplifier from a sweep of its input split."""
import numpy as np

from vetsel.measure import MeasureError, first_crossing_after


def offset_from_sweep(splits, decisions):
    """Split at which the decision turns from 0 to 1, between the last 0 and the first 1.

    splits must rise, decisions are 0 or 1. A sweep that does not turn exactly once, from all 0
    to all 1, cannot give an offset.
    """
    splits = np.asarray(splits, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if splits.shape != decisions.shape or splits.size < 2:
        raise MeasureError("splits and decisions must be equal arrays of two points or more")
    if not np.all(np.diff(splits) > 0):
        raise MeasureError("splits must rise")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    turns = np.nonzero(np.diff(decisions) != 0)[0]
    if turns.size != 1 or decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError("the decision must turn once from 0 to 1 inside the sweep")
    turn = turns[0]
    return 0.5 * (splits[turn] + splits[turn + 1])


def least_split(time, strobe, level, starts, pairs):
    """Least |a - b| over the pairs at the strobe's first rise through level after each start.

    pairs is a list of (a, b) waveforms sampled on time, such as the bitlines of each column.
    """
    time = np.asarray(time, dtype=float)
    if not starts:
        raise MeasureError("no strobe to sample at")
    if not pairs:
        raise MeasureError("no pairs to sample")
    least = np.inf
    for start in starts:
        instant = first_crossing_after(time, strobe, level, "rise", start)
        for first, second in pairs:
            first = np.asarray(first, dtype=float)
            second = np.asarray(second, dtype=float)
            if first.shape != time.shape or second.shape != time.shape:
                raise MeasureError("every waveform must be sampled on time")
            split = abs(np.interp(instant, time, first) - np.interp(instant, time, second))
            least = min(least, split)
    return float(least)
