"""Draws the datasheet's curves from the run folders of signoff sim into doc/*.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vetsel.measure import read_table  # noqa: E402

RUNS = ROOT / "build" / "signoff"


def butterfly(run, out):
    forced_q = read_table(run / "snm_q.txt")
    forced_qb = read_table(run / "snm_qb.txt")
    figure, axis = plt.subplots(figsize=(4, 4))
    for column in range(16):
        axis.plot(forced_q["v-sweep"], forced_q[f"v(xarr.xr15c{column}.qb)"], color="C0", linewidth=0.6)
        axis.plot(forced_qb[f"v(xarr.xr15c{column}.q)"], forced_qb["v-sweep"], color="C1", linewidth=0.6)
    top = max(forced_q[f"v(xarr.xr15c0.qb)"])
    axis.set_xlim(0, top)
    axis.set_ylim(0, top)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title("Read butterflies of row 15, tt, schematic (snm bench)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


PLOTS = {
    "butterfly": (butterfly, "vetsel.sim.snm/spec/snm/tt_sample_1"),
}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        draw, run = PLOTS[name]
        draw(RUNS / run, ROOT / "doc" / f"{name}.png")
