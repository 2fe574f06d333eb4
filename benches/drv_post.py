import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.drv import bracketed, error_steps, rdy_waits, transient_drv  # noqa: E402
from vetsel.measure import MeasureError, crossings, read_table  # noqa: E402
from vetsel.production import STEP_MV, tester_code  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
results = re.findall(r"^drv pattern (\d) code (\d+) held (\S+) hold (\S+) restore (\S+)\s*$", log, re.MULTILINE)
if not results:
    raise MeasureError("run.log has no retention results")

# WAITS FOR RDY
waits = rdy_waits(log)
exits = [delay for _, delay, _ in waits[1:] if delay is not None]
if exits:
    print(f"rdy_exit_max_us = {1e6 * max(exits):.3f}")
levels = [vdda for _, delay, vdda in waits if delay is not None]
if levels:
    print(f"rdy_vdda_min_v = {min(levels):.4f}")

butterfly = read_table(run / "drv_butterfly.txt")
drv_bf = {1: butterfly["drv1_mv"], 0: butterfly["drv0_mv"]}
waves = read_table(run / "drv_q.txt")
time, vdda = waves["time"], waves["v(xm.vdda)"]

held = {1: {}, 0: {}}
windows = {1: {}, 0: {}}
for pattern, code, mask, hold, restore in results:
    pattern, code = int(pattern), int(code)
    held[pattern][code] = int(float(mask))
    windows[pattern][code] = (float(hold), float(restore))

worst = 0.0
flips = {1: [], 2: []}
kept = {1: 0, 2: 0}
for pattern in (1, 0):
    codes = sorted(held[pattern])
    if not codes:
        raise MeasureError(f"no stepped codes ran for pattern {pattern}")
    spread = [max(drv, 100.0) for drv in drv_bf[pattern]]
    print(f"bf_span_p{pattern}_mv = {max(spread) - min(spread):.1f}")
    for column in range(16):
        if not bracketed(codes, drv_bf[pattern][column]):
            raise MeasureError(f"pattern {pattern} column {column}: butterfly DRV outside the stepped codes")
        cell_held = {code: bool(held[pattern][code] >> column & 1) for code in codes}
        worst = max(worst, error_steps(transient_drv(cell_held), drv_bf[pattern][column]))

        # flip time one and two steps under the butterfly value
        q = waves[f"v(xm.xarr.xr15c{column}.q)"]
        for under in (1, 2):
            code = tester_code(drv_bf[pattern][column]) - under
            if code not in windows[pattern]:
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
