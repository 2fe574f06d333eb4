import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import MeasureError, energy, read_table  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
marks = re.findall(r"^window marks (\S+) (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE)
if len(marks) != 1:
    raise MeasureError("run.log has no single line of window marks")
t_window, t_clear_end, t_reads, t_reads_end = (float(value) for value in marks[0])

table = read_table(run / "supply.txt")
time = table["time"]


def window_energy(start, end):
    keep = (time >= start) & (time <= end)
    return sum(energy(time[keep], table[volts][keep], table[amps][keep])
               for amps, volts in (("i_vdd", "v(vdd)"), ("i_vref", "v(vref)"), ("i_ibias", "v(ibias)")))


print(f"energy_pj = {1e12 * window_energy(t_window, t_reads_end):.2f}")
print(f"energy_clear_pj = {1e12 * window_energy(t_window, t_clear_end):.2f}")
print(f"energy_ramp_pj = {1e12 * window_energy(t_clear_end, t_reads):.2f}")
print(f"energy_read_pj = {1e12 * window_energy(t_reads, t_reads_end):.2f}")
