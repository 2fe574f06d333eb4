import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.drv import butterfly_drv, stepped_codes  # noqa: E402
from vetsel.measure import read_table  # noqa: E402

levels = sorted(int(path.stem.split("_")[-1]) for path in Path(".").glob("bf_q_*.txt"))
if len(levels) < 2:
    raise SystemExit("drv_codes: fewer than two butterfly levels")
tables = {level: (read_table(f"bf_q_{level}.txt"), read_table(f"bf_qb_{level}.txt")) for level in levels}

drvs = []
for column in range(16):
    curves = {}
    for level, (forced_q, forced_qb) in tables.items():
        curves[level] = (1e3 * forced_q["v-sweep"], 1e3 * forced_q[f"v(xm.xarr.xr15c{column}.qb)"],
                         1e3 * forced_qb["v-sweep"], 1e3 * forced_qb[f"v(xm.xarr.xr15c{column}.q)"])
    drvs.append(butterfly_drv(levels, curves))

with open("drv_butterfly.txt", "w") as table:
    table.write("column drv1_mv drv0_mv\n")
    for column, (drv1, drv0) in enumerate(drvs):
        table.write(f"{column} {drv1:.3f} {drv0:.3f}\n")

for pattern, index in ((1, 0), (0, 1)):
    codes = stepped_codes([drv[index] for drv in drvs])
    lines = ["Title: stepped codes", "Date: none", f"Plotname: codes{pattern}", "Flags: real",
             "No. Variables: 1", f"No. Points: {len(codes)}", "Variables:", "\t0\tcodes\tnotype", "Values:"]
    lines += [f" {number}\t{float(code)}" for number, code in enumerate(codes)]
    Path(f"codes{pattern}.raw").write_text("\n".join(lines) + "\n")
