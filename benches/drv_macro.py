import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "benches" / "drv_macro.inc"
TOP = ROOT / "cells" / "vetsel_macro.spice"


def critical_row(text):
    """The hand-written critical_row subcircuit at the head of drv_macro.inc."""
    found = re.match(r"(\.subckt critical_row .*?^\.ends\n)", text, re.S | re.M)
    if not found:
        raise ValueError("drv_macro.inc does not begin with the critical_row subcircuit")
    return found.group(1)


def wrapper(top):
    """vetsel_macro renamed drv_macro, with its one array instance made a critical_row."""
    text, renamed = re.subn(r"^\.subckt vetsel_macro ", ".subckt drv_macro ", top, flags=re.M)
    text, swapped = re.subn(r"^(xarr .* )array$", r"\1critical_row", text, flags=re.M)
    if renamed != 1 or swapped != 1:
        raise ValueError("vetsel_macro must hold one .subckt line and one xarr array instance")
    return text


def generate():
    return critical_row(TARGET.read_text()) + "\n" + wrapper(TOP.read_text())


if __name__ == "__main__":
    TARGET.write_text(generate())
    sys.exit(0)
