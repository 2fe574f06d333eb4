import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import (  # noqa: E402
    MeasureError, early_rises, first_crossing_after, read_table, steepest_rise, value_at)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
marks = re.findall(r"^window marks (\S+) (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
if len(marks) != 1:
    raise MeasureError("run.log has no single line of window marks")
t_pd, t_key, t_clock, t_reads_end = (float(value) for value in marks[0])
if not t_pd < t_key < t_clock < t_reads_end:
    raise MeasureError("window marks out of order")

table = read_table(run / "supply.txt")
time = table["time"]
energy = table["v(energy)"]
vdda = table["v(xm.vdda)"]
rdy = table["v(rdy)"]
vdd = value_at(time, table["v(pd)"], t_key - 10e-9)
if vdd < 1.0:
    raise MeasureError(f"PD reads {vdd} V before it falls")

# KEY RAMP
# RDY must rise before the first access, or the read-out had no supply. The bitline precharge
# that RDY releases kicks VDDA up by tens of mV within a few ns, so VDDA is read where RDY leaves
# 10 % of VDD, before the kick.
t_rdy = first_crossing_after(time, rdy, vdd / 2, "rise", t_key)
if t_rdy >= t_clock:
    raise MeasureError("RDY rose after the first access")
t_rdy_start = first_crossing_after(time, rdy, 0.1 * vdd, "rise", t_key)
t_ramp = first_crossing_after(time, vdda, 0.95 * vdd, "rise", t_key) - t_key
print(f"t_rdy_us = {1e6 * (t_rdy - t_key):.3f}")
print(f"t_ramp_us = {1e6 * t_ramp:.3f}")
print(f"vdda_min_mv = {1e3 * value_at(time, table['v(vdda_min)'], t_clock - 10e-9):.2f}")
print(f"rdy_vdda_pct = {100 * value_at(time, vdda, t_rdy_start) / vdd:.2f}")
print(f"vdda_step_mv = {1e3 * steepest_rise(time, vdda, t_key, t_rdy_start, 200e-9):.2f}")
keep = (time >= t_rdy_start) & (time <= t_clock)
print(f"vdda_kick_mv = {1e3 * (vdda[keep].max() - vdd):.2f}")
keep = (time >= t_pd) & (time <= t_reads_end)
print(f"reg_on_key_max_v = {table['v(xm.reg_on)'][keep].max():.3f}")

# EARLY RDY
# Rises are counted on the output grid. A glitch shorter than the grid still leaves its swing in
# the in-circuit integral, and a swing of over half of VDD then counts as one.
swing = table["v(early)"][-1]
early = early_rises(time, rdy, vdda, vdd / 2, 0.9 * vdd)
if early == 0 and swing > 0.5:
    early = 1
print(f"rdy_early = {early}")
print(f"rdy_early_swing = {swing:.3f}")


def window_energy(start, end):
    return value_at(time, energy, end) - value_at(time, energy, start)


# ENERGY
# v(energy) is the in-circuit integral of the VDD, VREF and IBIAS pin power, in pJ. The bench waits
# a fixed time for the first access where the controller starts at RDY, so that wait is printed
# apart and not counted.
entry = window_energy(t_pd - 10e-9, t_key)
ramp = window_energy(t_key, t_rdy)
read = window_energy(t_clock - 10e-9, t_reads_end)
print(f"energy_pj = {entry + ramp + read:.2f}")
print(f"energy_entry_pj = {entry:.2f}")
print(f"energy_ramp_pj = {ramp:.2f}")
print(f"energy_read_pj = {read:.2f}")
print(f"energy_wait_pj = {window_energy(t_rdy, t_clock - 10e-9):.2f}")
