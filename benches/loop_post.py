import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel.loop import balanced_cells, most_balanced, read_states  # noqa: E402
from vetsel.measure import MeasureError  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
cases = read_states((run / "run.log").read_text())
if len(cases) != 4:
    raise MeasureError(f"{len(cases)} cases in run.log, expected codes 0 and 31 at two loads")
for (code, load), cells in sorted(cases.items()):
    print(f"balanced at code {code} load {load:g}: {balanced_cells(cells)} cells")

# At 100 mV a cell may lie under its DRV, where its only state has q and qb together, so only
# code 31 is judged.
print(f"balanced_cells = {most_balanced(cases, 31)}")
