import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import MeasureError, energy, read_table  # noqa: E402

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


def window_energy(start, end):
    keep = (time >= start) & (time <= end)
    return sum(energy(time[keep], table[volts][keep], table[amps][keep])
               for amps, volts in (("i_vdd", "v(vdd)"), ("i_vref", "v(vref)"), ("i_ibias", "v(ibias)")))


# The bench waits a fixed time for the first access, where the controller starts at RDY, so the
# wait between RDY and the first access is printed but not counted.
clear = window_energy(t_window, t_key)
ramp = window_energy(t_key, t_rdy)
read = window_energy(t_clock - 10e-9, t_reads_end)
print(f"energy_pj = {1e12 * (clear + ramp + read):.2f}")
print(f"energy_clear_pj = {1e12 * clear:.2f}")
print(f"energy_ramp_pj = {1e12 * ramp:.2f}")
print(f"energy_read_pj = {1e12 * read:.2f}")
print(f"energy_wait_pj = {1e12 * window_energy(t_rdy, t_clock - 10e-9):.2f}")
