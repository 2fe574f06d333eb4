import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.drv import butterfly_drv, stepped_codes  # noqa: E402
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

# CODES FOR THE TRANSIENT
# ngspice loads them back as a one-vector ASCII raw file
for pattern, index in ((1, 0), (0, 1)):
    codes = stepped_codes([drv[index] for drv in drvs])
    lines = ["Title: stepped codes", "Date: none", f"Plotname: codes{pattern}", "Flags: real",
             "No. Variables: 1", f"No. Points: {len(codes)}", "Variables:", "\t0\tcodes\tnotype", "Values:"]
    lines += [f" {number}\t{float(code)}" for number, code in enumerate(codes)]
    Path(f"codes{pattern}.raw").write_text("\n".join(lines) + "\n")
