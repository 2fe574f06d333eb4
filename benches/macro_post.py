import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import MeasureError, read_table, steepest_rise, value_at  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
marks = re.findall(r"^window marks (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
if len(marks) != 1:
    raise MeasureError("run.log has no single line of window marks")
t_window, t_key, t_rdy, t_clock, t_reads_end = (float(value) for value in marks[0])
if not t_window < t_key < t_rdy < t_clock < t_reads_end:
    raise MeasureError("window marks out of order")

table = read_table(run / "supply.txt")
time = table["time"]
energy = table["v(energy)"]
vdda = table["v(xm.vdda)"]


def window_energy(start, end):
    return value_at(time, energy, end) - value_at(time, energy, start)


# ENERGY
# v(energy) is the in-circuit integral of the VDD, VREF and IBIAS pin power, in pJ. The bench waits
# a fixed time for the first access where the controller starts at RDY, so that wait is printed
# apart and not counted.
clear = window_energy(t_window, t_key)
ramp = window_energy(t_key, t_rdy)
read = window_energy(t_clock - 10e-9, t_reads_end)
print(f"energy_pj = {clear + ramp + read:.2f}")
print(f"energy_clear_pj = {clear:.2f}")
print(f"energy_ramp_pj = {ramp:.2f}")
print(f"energy_read_pj = {read:.2f}")
print(f"energy_wait_pj = {window_energy(t_rdy, t_clock - 10e-9):.2f}")

# RAMP SHAPE
vdd = value_at(time, table["v(pd)"], t_key - 10e-9)
print(f"vdda_step_mv = {1e3 * steepest_rise(time, vdda, t_key, t_rdy, 200e-9):.2f}")
print(f"rdy_vdda_pct = {100 * value_at(time, vdda, t_rdy) / vdd:.2f}")
keep = (time >= t_window) & (time <= t_reads_end)
print(f"reg_on_key_max_v = {table['v(xm.reg_on)'][keep].max():.3f}")
