from pathlib import Path

TARGET = Path(__file__).resolve().parent / "loop_state.inc"


def generate():
    lines = [
        "* Written by benches/loop_state.py.",
        "* A checkerboard, q high where row plus column is even and qb high elsewhere. Each source pushes",
        "* its cell toward that state while the cell's split is under 80 % of VDDA, and carries no current",
        "* and no small-signal gain in the held state. hold is 0 V or 1 V.",
    ]
    for row in range(16):
        for col in range(16):
            high, low = ("q", "qb") if (row + col) % 2 == 0 else ("qb", "q")
            high_node, low_node = f"xarr.xr{row}c{col}_{high}", f"xarr.xr{row}c{col}_{low}"
            lines.append(f"bhold_r{row}c{col} {low_node} {high_node} "
                         f"i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v({high_node}) + v({low_node}))")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    TARGET.write_text(generate())
