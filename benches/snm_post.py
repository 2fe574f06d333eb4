import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import read_table, static_noise_margin  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdda = 0.95 * float(os.environ["SIGNOFF_VDD"])

forced_q = read_table(run / "snm_q.txt")
forced_qb = read_table(run / "snm_qb.txt")
sweep_q, sweep_qb = forced_q["v-sweep"], forced_qb["v-sweep"]
keep_q, keep_qb = sweep_q <= vdda + 1e-9, sweep_qb <= vdda + 1e-9

margins = []
for column in range(16):
    qb = forced_q[f"v(xc{column}.qb)"]
    q = forced_qb[f"v(xc{column}.q)"]
    margins.append(static_noise_margin(sweep_q[keep_q], qb[keep_q], sweep_qb[keep_qb], q[keep_qb]))

print(f"read_snm_mv = {1000 * min(margins):.2f}")
print(f"read_snm_mean_mv = {1000 * sum(margins) / len(margins):.2f}")
