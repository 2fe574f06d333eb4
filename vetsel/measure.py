"""Measurements that the benches print, from ngspice wrdata tables."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


# WRDATA TABLES

def read_table(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# EDGES

def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising ('rise') or falling ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays of two points or more")
    above = wave >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing_after(time, wave, level, edge, start):
    """First crossing of level in the given direction at or after start; raises if none."""
    found = crossings(time, wave, level, edge)
    found = found[found >= start]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level} after {start}")
    return float(found[0])


def access_time(time, clock, outputs, vdd, edges):
    """Worst clock-rise-to-output delay at vdd/2.

    edges is a list of (clock_rise_time, output_name, 'rise' or 'fall'), one per output edge that
    the read must produce; the output's first crossing after that clock edge is taken.
    """
    if not edges:
        raise MeasureError("no output edges to time")
    worst = -math.inf
    for clock_time, name, edge in edges:
        if name not in outputs:
            raise MeasureError(f"no waveform for {name}")
        start = first_crossing_after(time, clock, vdd / 2, "rise", clock_time)
        delay = first_crossing_after(time, outputs[name], vdd / 2, edge, start) - start
        worst = max(worst, delay)
    return worst


# SUPPLY

def energy(time, volts, amps):
    """Energy delivered by a supply, the integral of v*i (trapezoids), in joules."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if not time.shape == volts.shape == amps.shape or time.size < 2:
        raise MeasureError("time, volts and amps must be equal arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    power = volts * amps
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time)))


def _record(time, wave):
    """time and wave as float arrays, checked as one record in time order."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave


def value_at(time, wave, instant):
    """The wave at an instant inside the record, interpolated."""
    time, wave = _record(time, wave)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant} lies outside the record")
    return float(np.interp(instant, time, wave))


def steepest_rise(time, wave, start, end, window):
    """Largest rise of the wave over any interval of the given length between start and end."""
    time, wave = _record(time, wave)
    if window <= 0 or end - start < window or start < time[0] or end > time[-1]:
        raise MeasureError("the window does not fit between start and end inside the record")
    # every recorded point is a candidate for either end of the interval
    keep = (time >= start) & (time <= end)
    edges = np.concatenate(([start, end], time[keep], time[keep] - window, time[keep] + window))
    edges = np.unique(edges[(edges >= start) & (edges <= end - window)])
    return float(np.max(np.interp(edges + window, time, wave) - np.interp(edges, time, wave)))


def early_rises(time, ready, supply, ready_level, supply_level):
    """Rises of ready through ready_level while supply, at the crossing, is under supply_level."""
    time, ready = _record(time, ready)
    if np.asarray(supply).shape != time.shape:
        raise MeasureError("ready and supply must be equal arrays")
    time, supply = _record(time, supply)
    if not np.all(np.isfinite(ready)) or not np.all(np.isfinite(supply)):
        raise MeasureError("values that are not finite")
    rises = crossings(time, ready, ready_level, "rise")
    return int(np.count_nonzero(np.interp(rises, time, supply) < supply_level))


def settle_time(time, wave, target, tolerance, start=0.0):
    """Time from start until wave stays within tolerance of target to the end of the record."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    keep = time >= start
    time, wave = time[keep], wave[keep]
    if time.size < 2:
        raise MeasureError("nothing recorded after start")
    outside = np.abs(wave - target) > tolerance
    if outside[-1]:
        raise MeasureError("the wave has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


# BUTTERFLY

def _rotated(x, y):
    u = (np.asarray(x, dtype=float) - np.asarray(y, dtype=float)) / math.sqrt(2)
    v = (np.asarray(x, dtype=float) + np.asarray(y, dtype=float)) / math.sqrt(2)
    order = np.argsort(u)
    return u[order], v[order]


def butterfly_lobes(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Largest-square sides of the two lobes of a butterfly, (lobe1, lobe0) in volts.

    The first curve forces q and reads qb, the second forces qb and reads q. lobe1 is the eye
    around the state q high (a stored 1), lobe0 the eye around q low. A lobe that has closed gives
    zero or a negative side.
    """
    for array in (forced_q, qb_of_q, forced_qb, q_of_qb):
        if np.asarray(array).size < 3:
            raise MeasureError("a butterfly curve needs three points or more")
    if np.asarray(forced_q).shape != np.asarray(qb_of_q).shape or \
            np.asarray(forced_qb).shape != np.asarray(q_of_qb).shape:
        raise MeasureError("a butterfly curve's two arrays differ in length")
    ua, va = _rotated(forced_q, qb_of_q)
    ub, vb = _rotated(q_of_qb, forced_qb)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasureError("the two butterfly curves do not overlap")
    grid = np.linspace(low, high, 2001)
    separation = np.interp(grid, ub, vb) - np.interp(grid, ua, va)
    lobe1 = float(np.max(separation)) / math.sqrt(2)
    lobe0 = float(np.max(-separation)) / math.sqrt(2)
    return lobe1, lobe0


def static_noise_margin(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Static noise margin: the smaller lobe of the butterfly, in volts."""
    return min(butterfly_lobes(forced_q, qb_of_q, forced_qb, q_of_qb))


def retention_voltage(supplies, lobes, floor=0.0):
    """Lowest supply at which a lobe is still open, interpolated between swept supplies.

    supplies and lobes are paired; a lobe at or below floor counts as closed. Supplies below the
    lowest swept one are not extrapolated: a lobe open at every supply gives the lowest supply.
    """
    supplies = np.asarray(supplies, dtype=float)
    lobes = np.asarray(lobes, dtype=float)
    if supplies.shape != lobes.shape or supplies.size < 2:
        raise MeasureError("supplies and lobes must be equal arrays of two points or more")
    order = np.argsort(supplies)
    supplies, lobes = supplies[order], lobes[order]
    open_ = lobes > floor
    if not open_[-1]:
        raise MeasureError("the lobe is closed at the highest supply swept")
    closed = np.nonzero(~open_)[0]
    if closed.size == 0:
        return float(supplies[0])
    last_closed = closed[-1]
    s0, s1 = supplies[last_closed], supplies[last_closed + 1]
    l0, l1 = lobes[last_closed], lobes[last_closed + 1]
    return float(s0 + (floor - l0) * (s1 - s0) / (l1 - l0))
