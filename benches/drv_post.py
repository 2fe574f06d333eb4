import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.drv import HELD, bracketed, early_rdys, rdy_dips, error_steps, rdy_waits, row_states, transient_drv  # noqa: E402
from vetsel.measure import MeasureError, crossings, read_table  # noqa: E402
from vetsel.production import tester_code  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()

# WAITS FOR RDY
waits = rdy_waits(log)
waves = read_table(run / "drv_q.txt")
time, vdda = waves["time"], waves["v(xm.vdda)"]
print(f"rdy_early = {early_rdys(log, time, waves['v(rdy)'], vdda)}")
print(f"rdy_dip_mv = {rdy_dips(time, waves['v(rdy)'], vdda, waits[0][3]):.1f}")
exits = [delay for _, delay, _, _ in waits[1:] if delay is not None]
if exits:
    print(f"rdy_exit_max_us = {1e6 * max(exits):.3f}")
levels = [vdda for _, delay, vdda, _ in waits if delay is not None]
if levels:
    print(f"rdy_vdda_min_v = {min(levels):.4f}")

# TRANSIENT DRV AGAINST THE BUTTERFLY
butterfly = read_table(run / "drv_butterfly.txt")
drv_bf = {1: butterfly["drv1_mv"], 0: butterfly["drv0_mv"]}
states = row_states(log)
windows = {1: {}, 0: {}}
for pattern, code, _, hold, restore in HELD.findall(log):
    windows[int(pattern)][int(code)] = (float(hold), float(restore))

worst = 0.0
flips = {1: [], 2: []}
kept = {1: 0, 2: 0}
for pattern in (1, 0):
    codes = sorted(states[pattern])
    if not codes:
        raise MeasureError(f"no stepped codes ran for pattern {pattern}")
    spread = [max(drv, 100.0) for drv in drv_bf[pattern]]
    print(f"bf_span_p{pattern}_mv = {max(spread) - min(spread):.1f}")
    for column in range(16):
        if not bracketed(codes, drv_bf[pattern][column]):
            raise MeasureError(f"pattern {pattern} column {column}: butterfly DRV outside the stepped codes")
        cell = {code: states[pattern][code][column] for code in codes}
        try:
            drv_mv = transient_drv(cell)
        except MeasureError as error:
            raise MeasureError(f"pattern {pattern} column {column}: {error}") from error
        worst = max(worst, error_steps(drv_mv, drv_bf[pattern][column]))

        # flip time one and two steps under the butterfly value
        q = waves[f"v(xm.xarr.xr15c{column}.q)"]
        for under in (1, 2):
            code = tester_code(drv_bf[pattern][column]) - under
            if code not in windows[pattern] or cell.get(code) is None:
                continue
            start, end = windows[pattern][code]
            keep = (time >= start) & (time <= end)
            found = crossings(time[keep], q[keep] - vdda[keep] / 2, 0.0, "fall" if pattern else "rise")
            if found.size:
                flips[under].append(found[0] - start)
            else:
                kept[under] += 1

print(f"err_steps = {worst:.3f}")
for under in (1, 2):
    if flips[under]:
        print(f"flip_{under}step_us = {1e6 * max(flips[under]):.3f}")
    print(f"kept_{under}step_cells = {kept[under]}")
