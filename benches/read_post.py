import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import MeasureError, access_time, read_table  # noqa: E402
from vetsel.sense import least_split  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
starts = [float(value) for value in re.findall(r"^read edge (\S+)\s*$", (run / "run.log").read_text(), re.MULTILINE)]
if len(starts) != 2:
    raise MeasureError("run.log must give the starts of the second and third reads")

table = read_table(run / "access.txt")
outputs = {f"dout{column}": table[f"v(dout{column})"] for column in range(16)}

# the second read (row 14) takes even columns low and odd ones high; the third reverses them
edges = []
for start, even_edge, odd_edge in ((starts[0], "fall", "rise"), (starts[1], "rise", "fall")):
    for column in range(16):
        edges.append((start, f"dout{column}", even_edge if column % 2 == 0 else odd_edge))

print(f"t_access_ns = {1e9 * access_time(table['time'], table['v(clk)'], outputs, vdd, edges):.3f}")

# bitline split as the sense amplifiers fire, least over the columns and both timed reads
bitlines = [(table[f"v(xm.bl{column})"], table[f"v(xm.blb{column})"]) for column in range(16)]
split = least_split(table["time"], table["v(xm.sae)"], vdd / 2, starts, bitlines)
print(f"split_sae_mv = {1e3 * split:.1f}")
