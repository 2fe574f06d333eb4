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


def power_up(run, out):
    table = read_table(run / "supply.txt")
    time = 1e6 * table["time"]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, table["v(xm.vdda)"], label="VDDA")
    axis.plot(time, table["v(pd)"], label="PD", linewidth=0.8)
    axis.plot(time, table["v(rdy)"], label="RDY", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Power-up before and for the key read, tt, schematic (macro bench)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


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
    "power_up": (power_up, "vetsel.sim.macro/spec/macro/tt_sample_1"),
    "butterfly": (butterfly, "vetsel.sim.snm/spec/snm/tt_sample_1"),
}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        draw, run = PLOTS[name]
        draw(RUNS / run, ROOT / "doc" / f"{name}.png")
