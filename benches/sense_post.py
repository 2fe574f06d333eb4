import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.measure import MeasureError  # noqa: E402
from vetsel.sense import offset_from_sweep  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
points = re.findall(r"^split (\S+) decision (\S+)\s*$", log, re.MULTILINE)
count = re.findall(r"^sweep points (\d+)\s*$", log, re.MULTILINE)
if len(count) != 1 or int(count[0]) != len(points):
    raise MeasureError("run.log does not hold the whole sweep")
splits = [float(split) for split, _ in points]
decisions = [float(decision) for _, decision in points]
print(f"offset_mv = {1e3 * offset_from_sweep(splits, decisions):.3f}")
