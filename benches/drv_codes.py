import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.drv import PD_FALL, TIMEOUT, butterfly_drv, max_step, pwl_lines, schedule, stepped_codes  # noqa: E402
from vetsel.measure import MeasureError, read_table  # noqa: E402

forced_q = read_table("bf_q.txt")
forced_qb = read_table("bf_qb.txt")
level_q = np.round(1e3 * forced_q["v(level)"])
level_qb = np.round(1e3 * forced_qb["v(level)"])
levels = sorted(int(level) for level in set(level_q))
if len(levels) < 2 or sorted(int(level) for level in set(level_qb)) != levels:
    raise MeasureError("drv_codes: the two butterfly sweeps do not cover the same levels")

# BUTTERFLY DRV OF EACH CELL
drvs = []
for column in range(16):
    curves = {}
    for level in levels:
        a = level_q == level
        b = level_qb == level
        curves[level] = (1e3 * forced_q["v(sw)"][a], 1e3 * forced_q[f"v(xm.xarr.xr15c{column}.qb)"][a],
                         1e3 * forced_qb["v(sw)"][b], 1e3 * forced_qb[f"v(xm.xarr.xr15c{column}.q)"][b])
    drvs.append(butterfly_drv(levels, curves))

with open("drv_butterfly.txt", "w") as table:
    table.write("column drv1_mv drv0_mv\n")
    for column, (drv1, drv0) in enumerate(drvs):
        table.write(f"{column} {drv1:.3f} {drv0:.3f}\n")

# TRANSIENT
# The pins are piecewise-linear sources set before the run, so every edge is a breakpoint of the
# solver. The sequencer reads row 15 back after each write, waits for RDY after each exit and
# samples the row at a fixed time after it. The post judges a cell only at codes where its write
# took and the read found VDDA up.
codes = {1: stepped_codes([drv[0] for drv in drvs]), 0: stepped_codes([drv[1] for drv in drvs])}
if len(sys.argv) != 3:
    raise MeasureError("drv_codes: give VDD and the hold as the arguments")
vdd, hold = float(sys.argv[1]), float(sys.argv[2])
waves, first_check, samples = schedule(codes, vdd, hold)
columns = range(16)
lines = ["*ng_script", f'echo "hold {hold:.6g}"', f'echo "stepped codes pattern 1: {" ".join(map(str, codes[1]))}"',
         f'echo "stepped codes pattern 0: {" ".join(map(str, codes[0]))}"']
for name, wave in waves.items():
    lines += pwl_lines(name, wave)


def wait(label, start, deadline):
    """Resume until RDY rises or the deadline passes, and log which one ended the wait."""
    return ["delete all", f"stop when v(rdy) > {vdd / 2:.6g}", f"stop when time > {deadline:.12g}", "resume",
            "let last = length(time) - 1", "if v(rdy)[last] > half",
            f"  let delay = time[last] - {start:.12g}", "  let at = v(xm.vdda)[last]",
            f'  echo "rdy {label} after $&delay vdda $&at vdd {vdd:.6g}"', "else",
            f'  echo "rdy {label} time-out vdd {vdd:.6g}"', "  let timeouts = timeouts + 1", "end"]


def row_mask(pattern):
    """Lines that sum into mask the columns of row 15 holding the pattern at the last time point."""
    kept = "gt" if pattern else "lt"
    return ["let mask = 0"] + [f"let mask = mask + {2 ** column} * (v(xm.xarr.xr15c{column}.q)[last] {kept} v(xm.vdda)[last] / 2)"
                               for column in columns]


t_stop = samples[-1][5] + 100e-9
lines += ["let timeouts = 0", "stop when time > 100n", f"tran 10n {t_stop:.12g} 0 {max_step(hold):.12g}", "alter rvddp 1e15"]
lines += wait("first ramp", PD_FALL, first_check - 100e-9)
lines += ["alter vfirst dc = 0"]
for pattern, code, written, start, restore, sample in samples:
    label = f"pattern {pattern} code {code}"
    lines += ["delete all", f"stop when time > {written:.12g}", "resume", "let last = length(time) - 1"]
    lines += row_mask(pattern) + [f'echo "wrote {label} mask $&mask"']
    lines += ["delete all", f"stop when time > {restore - 100e-9:.12g}", "resume", "let last = length(time) - 1",
              "if v(rdy)[last] > half", f'  echo "{label}: RDY high in the hold"', "end"]
    lines += wait(label, restore, restore + TIMEOUT)
    lines += ["delete all", f"stop when time > {sample:.12g}", "resume", "let last = length(time) - 1",
              "let at = v(xm.vdda)[last]", f'echo "read {label} vdda $&at vdd {vdd:.6g}"']
    lines += row_mask(pattern) + [f'echo "drv {label} held $&mask hold {start:.12g} restore {restore:.12g}"']
lines += ["delete all", "resume", 'echo "rdy_timeouts = $&timeouts"']
Path("drv_run.cmd").write_text("\n".join(lines) + "\n")
