"""DRV of the critical row: butterfly DRVs, the stepped codes around them, the transient DRVs."""
import math
import re

import numpy as np

from vetsel.measure import MeasureError, crossings, early_rises, retention_voltage
from vetsel.production import CODES, FLOOR_MV, STEP_MV, code_mv

NEAREST = 8
GRID = 2001


def bistable_lobes(forced_q, qb_of_q, forced_qb, q_of_qb):
    """Sides of the two lobes of a butterfly, (lobe1, lobe0), each zero unless its state holds.

    The states are the fixed points of q -> g(f(q)), where qb = f(q) is the first curve and
    q = g(qb) the second. A stable point with q above qb holds a 1, one below holds a 0. With
    two stable points a lobe is the largest square between its stable point and the metastable
    one. A cell with a single state (near the DRV of its weaker state) gives no square for that
    state, and half of |q - qb| at its one stable point for the other, which keeps that state
    open in the interpolation. A plain largest square would count the open sliver that a
    monostable butterfly still shows on each side as two lobes.
    """
    for array in (forced_q, qb_of_q, forced_qb, q_of_qb):
        if np.asarray(array).size < 3:
            raise MeasureError("a butterfly curve needs three points or more")

    def sorted_curve(x, y):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        order = np.argsort(x)
        return x[order], y[order]

    q_first, qb_first = sorted_curve(forced_q, qb_of_q)
    qb_second, q_second = sorted_curve(forced_qb, q_of_qb)

    # STATES
    # The range reaches a little past both curves, so a stable point at a corner still shows as a
    # crossing (it can even sit slightly above the level).
    low, high = min(q_first[0], q_second.min()), max(q_first[-1], q_second.max())
    margin = 1e-3 * (high - low)
    q = np.linspace(low - margin, high + margin, GRID)
    qb = np.interp(q, q_first, qb_first)
    residue = np.interp(qb, qb_second, q_second) - q
    above = residue > 0
    crossing = np.nonzero(above[:-1] != above[1:])[0]
    weight = residue[crossing] / (residue[crossing] - residue[crossing + 1])
    q_fixed = q[crossing] + weight * (q[crossing + 1] - q[crossing])
    u_fixed = (q_fixed - np.interp(q_fixed, q_first, qb_first)) / math.sqrt(2)
    stable = above[crossing]
    if not stable.any():
        return 0.0, 0.0
    u_stable, u_meta = u_fixed[stable], u_fixed[~stable]
    if u_meta.size == 0:
        u = float(u_stable[0])
        return (abs(u) / math.sqrt(2), 0.0) if u > 0 else (0.0, abs(u) / math.sqrt(2))

    # LOBES
    def turned(x, y):
        u, v = (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)
        order = np.argsort(u)
        return u[order], v[order]

    ua, va = turned(q_first, qb_first)
    ub, vb = turned(q_second, qb_second)
    lobes = [0.0, 0.0]
    for u in u_stable:
        side = 0 if u > 0 else 1
        meta = u_meta[np.argmin(np.abs(u_meta - u))]
        low, high = sorted((u, meta))
        grid = np.linspace(max(low, ua[0], ub[0]), min(high, ua[-1], ub[-1]), GRID)
        separation = np.abs(np.interp(grid, ub, vb) - np.interp(grid, ua, va))
        lobes[side] = max(lobes[side], float(separation.max()) / math.sqrt(2))
    return lobes[0], lobes[1]


def butterfly_drv(levels_mv, curves, closed_mv=1.0):
    """DRV1 and DRV0 in mV of one cell from butterflies at several array supplies.

    curves maps each level to (forced_q, qb_of_q, forced_qb, q_of_qb), all in mV. A lobe of
    closed_mv or less counts as closed, since two curves that meet at one point still give a
    sliver of separation between sweep points.
    """
    lobes = [bistable_lobes(*curves[level]) for level in levels_mv]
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

    held maps each stepped code to whether the cell kept its pattern there, or None where the run
    cannot tell (no write, no read, or a read with VDDA low). A cell that lost its pattern at the
    highest stepped code gets one step above that code. An unknown code above the first loss leaves
    the DRV open, which fails.
    """
    if not held:
        raise MeasureError("no stepped codes")
    drv_code = None
    for code in sorted(held, reverse=True):
        if held[code] is None:
            raise MeasureError(f"code {code} is not known, so the DRV is open")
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


# TRANSIENT SCHEDULE

EDGE = 1e-9
CYCLE = 20e-9
SETTLE = 4e-6  # RET high to the start of the hold
HOLD = 20e-6
RAMP_LIMIT = 16e-6  # the slowest ramp and retention exit that the project's rows allow
RDY_WAIT = RAMP_LIMIT + 1e-6  # PD or RET low to the sample of the row
TIMEOUT = RDY_WAIT - 100e-9  # PD or RET low to the end of the wait for RDY
WRITE_CHECK = 4 * CYCLE + 8e-9  # start of the write to its read-back, after WE falls
PD_FALL = 2.3e-6
PINS = ("vpd", "vclr", "vret", "vwe", "vclk", "vcsel0", "vcsel1", "vdin0", "vdin1", "vdin2", "vdin3",
        "vcode0", "vcode1", "vcode2", "vcode3", "vcode4")


def max_step(hold):
    """Step limit of the run: a tenth of the hold, within 2 to 10 us.

    The deck's pace sources hold the step near 100 ns or less everywhere but in the quiet part of
    the hold, so this limit only applies there. ngspice merges breakpoints closer than 5e-5 of the
    limit. With limits of 200 us and 2 ms the pins' edges were lost and no write took, and with
    20 us and 0.5 ns edges some writes missed their first groups, so the limit stops at 10 us and
    no two corners of the pins lie closer than EDGE.
    """
    if not hold > 0:
        raise MeasureError(f"hold {hold} s is not a time")
    return min(10e-6, max(2e-6, hold / 10))


class Wave:
    """A pin as piecewise-linear corners, starting at a level and stepping with EDGE-long edges."""

    def __init__(self, level):
        self.corners = [(0.0, level)]

    def step(self, time, level):
        last_time, last_level = self.corners[-1]
        if time <= last_time:
            raise MeasureError(f"a pin steps at {time} s, not after its last corner at {last_time} s")
        if level != last_level:
            self.corners += [(time, last_level), (time + EDGE, level)]


def schedule(codes, vdd, hold=HOLD):
    """Pin waves and sample windows of the drv transient.

    codes maps each pattern (1, then 0) to its stepped codes. The run is a clear, a first ramp, then
    for each pattern and code: four write cycles of row 15, a read-back of the row, RET high at the
    code for SETTLE and the hold, RET low, and a sample of the row RDY_WAIT later. Returns (waves,
    first_check, samples), samples being (pattern, code, written, hold_start, restore, sample_time).
    Pins that change together share their edge times, so each change is one breakpoint.
    """
    if sorted(codes) != [0, 1] or not all(codes.values()):
        raise MeasureError("both patterns need stepped codes")
    if not hold > 0:
        raise MeasureError(f"hold {hold} s is not a time")
    waves = {name: Wave(0.0) for name in PINS}
    waves["vpd"] = Wave(vdd)
    waves["vclr"].step(1.1e-6, vdd)
    waves["vpd"].step(PD_FALL, 0.0)
    waves["vclr"].step(PD_FALL + 100e-9, 0.0)
    first_check = PD_FALL + RDY_WAIT
    now = first_check + 200e-9
    samples = []
    for pattern in (1, 0):
        for code in codes[pattern]:
            if not 0 <= code < CODES:
                raise MeasureError(f"code {code} out of range")
            for bit in range(4):
                waves[f"vdin{bit}"].step(now, vdd * pattern)
            waves["vwe"].step(now, vdd)
            for group in range(4):
                waves["vcsel0"].step(now + CYCLE * group, vdd * (group & 1))
                waves["vcsel1"].step(now + CYCLE * group, vdd * (group >> 1))
                waves["vclk"].step(now + CYCLE * group + CYCLE / 2, vdd)
                waves["vclk"].step(now + CYCLE * (group + 1) - 2 * EDGE, 0.0)
            # The code goes with WE's fall, so the two make one event for the solver.
            waves["vwe"].step(now + 4 * CYCLE + 5e-9, 0.0)
            for bit in range(5):
                waves[f"vcode{bit}"].step(now + 4 * CYCLE + 5e-9, vdd * (code >> bit & 1))
            start = now + 4 * CYCLE + 30e-9
            waves["vret"].step(start, vdd)
            restore = start + SETTLE + hold
            waves["vret"].step(restore, 0.0)
            samples.append((pattern, code, now + WRITE_CHECK, start, restore, restore + RDY_WAIT))
            now = restore + RDY_WAIT + 50e-9
    return waves, first_check, samples


def pwl_lines(name, wave):
    """ngspice lines that load a wave into a source's PWL through a vector.

    An alter given the corners as a list takes at most about 1000 words: a longer one is refused with
    "alter: too many args" and the source keeps its old wave, which a write's clock exceeded from about
    31 stepped codes on. A vector filled one element a line has no such limit.
    """
    values = [number for corner in wave.corners for number in corner]
    lines = [f"let wave = vector({len(values)})"]
    lines += [f"let wave[{index}] = {value:.12g}" for index, value in enumerate(values)]
    return lines + [f"alter @{name}[pwl] = wave"]


# LOG OF A RUN

WAIT = re.compile(r"^rdy (first ramp|pattern (\d) code (\d+)) (after (\S+) vdda (\S+)|time-out) vdd (\S+)\s*$", re.M)
READ = re.compile(r"^read pattern (\d) code (\d+) vdda (\S+) vdd (\S+)\s*$", re.M)
WROTE = re.compile(r"^wrote pattern (\d) code (\d+) mask (\S+)\s*$", re.M)
HELD = re.compile(r"^drv pattern (\d) code (\d+) held (\S+) hold (\S+) restore (\S+)\s*$", re.M)
STUCK = re.compile(r"^pattern (\d) code (\d+): RDY high in the hold\s*$", re.M)
RDY_LEVEL = 0.9  # least VDDA at RDY, against the detector's trip near 95 % of VDD
READ_LEVEL = 0.95  # least VDDA at a read, as a tester would see the row


def rdy_waits(log):
    """The waits for RDY in a drv run's log as (label, delay_s, vdda_v, vdd_v), delay None on a time-out.

    The first wait follows the first ramp and the others match the reads one for one.
    """
    waits = []
    for label, _, _, _, delay, vdda, vdd in WAIT.findall(log):
        if delay:
            waits.append((label, float(delay), float(vdda), float(vdd)))
        else:
            waits.append((label, None, None, float(vdd)))
    if not waits or waits[0][0] != "first ramp":
        raise MeasureError("no wait for RDY after the first ramp")
    reads = [f"pattern {pattern} code {code}" for pattern, code, _, _ in READ.findall(log)]
    if reads != [wait[0] for wait in waits[1:]]:
        raise MeasureError("the exits' waits for RDY and the reads do not match")
    return waits


def rdy_rises(time, rdy, vdda, vdd, level=RDY_LEVEL):
    """Rises of RDY through half VDD with VDDA under level x VDD at the crossing.

    Every accepted time point of the run is in the waves, so a pulse that the solver took counts
    however short it is.
    """
    if not vdd > 0:
        raise MeasureError(f"VDD {vdd} V is not a supply")
    return early_rises(time, rdy, vdda, vdd / 2, level * vdd)


def rdy_dips(time, rdy, vdda, vdd, window=2e-6):
    """Largest fall of VDDA in mV within window after each rise of RDY, against VDDA at the rise.

    A glitch of the solver showed as a step of about 11 ns after RDY's edge in which VDDA fell by
    70 to 240 mV. Returns 0 for a run without a rise.
    """
    time, rdy, vdda = (np.asarray(array, dtype=float) for array in (time, rdy, vdda))
    if time.shape != rdy.shape or time.shape != vdda.shape:
        raise MeasureError("RDY, VDDA and time must be equal arrays")
    worst = 0.0
    for rise in crossings(time, rdy, vdd / 2, "rise"):
        after = (time >= rise) & (time <= rise + window)
        if after.any():
            worst = max(worst, float(np.interp(rise, time, vdda) - vdda[after].min()))
    return 1e3 * worst


def early_rdys(log, time, rdy, vdda):
    """RDY with VDDA low: rises of RDY with VDDA under RDY_LEVEL of VDD, and exits whose RDY was
    still high at the end of the hold."""
    waits = rdy_waits(log)
    return rdy_rises(time, rdy, vdda, waits[0][3]) + len(STUCK.findall(log))


def row_states(log, columns=16):
    """What each cell of the row did at each stepped code, per pattern: {pattern: {code: [state]}}.

    A state is True where the cell kept its pattern through the hold, False where it lost it, and
    None where the run cannot tell: the write did not set the cell, or the read found VDDA under
    READ_LEVEL of VDD.
    """
    full = (1 << columns) - 1
    written = {}
    for pattern, code, mask in WROTE.findall(log):
        written[int(pattern), int(code)] = int(float(mask))
    levels = {(int(pattern), int(code)): float(vdda) >= READ_LEVEL * float(vdd)
              for pattern, code, vdda, vdd in READ.findall(log)}
    states = {1: {}, 0: {}}
    for pattern, code, mask, _, _ in HELD.findall(log):
        key = int(pattern), int(code)
        held = int(float(mask))
        if key not in written or key not in levels:
            raise MeasureError(f"pattern {key[0]} code {key[1]}: no read-back after the write or no read")
        if not 0 <= held <= full or not 0 <= written[key] <= full:
            raise MeasureError(f"pattern {key[0]} code {key[1]}: mask out of range")
        states[key[0]][key[1]] = [
            (bool(held >> column & 1) if written[key] >> column & 1 and levels[key] else None)
            for column in range(columns)]
    return states
