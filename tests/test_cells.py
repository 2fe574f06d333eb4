import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_FETS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous/models_fet.spice")
FIXED_GATE = re.compile(r"^(inv|nand2|nand3|nor2)_n(\d+)p(\d+)(?:_l(\d+))?$")


def bin_edges(kit_text, device):
    """W and L shared by two bins of one kit transistor, in um."""
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(device), kit_text, re.M | re.S)
    if not match:
        raise ValueError(f"{device} is not in the kit")
    body = match.group(0).replace("\n+", " ")
    limits_um = {key: set() for key in ("lmin", "lmax", "wmin", "wmax")}
    for card in re.findall(r"^\.model\s.*$", body, re.M):
        limits = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([0-9.eE+-]+)", card))
        if len(limits) != 4:
            raise ValueError(f"a bin of {device} has no complete limits")
        for key, value in limits.items():
            limits_um[key].add(round(float(value) * 1e6, 6))
    if not limits_um["lmin"]:
        raise ValueError(f"{device} has no bins")
    return limits_um["wmin"] & limits_um["wmax"], limits_um["lmin"] & limits_um["lmax"]


def fixed_gates(folder):
    """Kit transistors of every fixed-size gate cell, as (cell, device, w, l)."""
    found = []
    for path in sorted(folder.glob("*.spice")):
        cell = None
        for line in path.read_text().splitlines():
            tokens = line.split("$")[0].split()
            if not tokens:
                continue
            if tokens[0].lower() == ".subckt":
                cell = tokens[1] if FIXED_GATE.match(tokens[1]) else None
            elif cell and tokens[0][0] in "xX":
                sizes = dict(t.split("=", 1) for t in tokens if "=" in t)
                found.append((cell, tokens[5], float(sizes["w"]), float(sizes["l"])))
    return found


def check_gate(cell, device, w, l, edges):
    """Raise if a literal size sits on a bin edge or disagrees with the cell's name."""
    widths, lengths = edges[device]
    if round(w, 6) in widths or round(l, 6) in lengths:
        raise ValueError(f"{cell}: {device} w={w} l={l} sits on a bin edge")
    kind, nmos, pmos, length = FIXED_GATE.match(cell).groups()
    named = (int(nmos) if "nfet" in device else int(pmos)) / 100
    if abs(w - named) > 1e-9 or abs(l - (int(length) / 100 if length else 0.15)) > 1e-9:
        raise ValueError(f"{cell}: {device} w={w} l={l} is not the size its name gives")


@pytest.fixture(scope="module")
def edges():
    text = KIT_FETS.read_text()
    return {device: bin_edges(text, device)
            for device in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")}


def test_kit_edges_known(edges):
    widths, lengths = edges["sky130_fd_pr__nfet_01v8"]
    assert widths == {0.55, 1.0, 3.0, 5.0, 7.0}
    assert lengths == {0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0}


def test_project_gates_off_edges(edges):
    gates = fixed_gates(ROOT / "cells")
    assert len({cell for cell, *_ in gates}) >= 10
    for gate in gates:
        check_gate(*gate, edges)


def test_gate_on_length_edge_fails(edges):
    with pytest.raises(ValueError, match="bin edge"):
        check_gate("inv_n42p84_l50", "sky130_fd_pr__nfet_01v8", 0.42, 0.5, edges)


def test_gate_on_width_edge_fails(edges):
    with pytest.raises(ValueError, match="bin edge"):
        check_gate("inv_n150p300", "sky130_fd_pr__pfet_01v8", 3.0, 0.15, edges)


def test_gate_name_mismatch_fails(edges):
    with pytest.raises(ValueError, match="not the size"):
        check_gate("inv_n42p84", "sky130_fd_pr__pfet_01v8", 0.42, 0.15, edges)
    with pytest.raises(ValueError, match="not the size"):
        check_gate("nand2_n84p84_l35", "sky130_fd_pr__nfet_01v8", 0.84, 0.15, edges)


def test_gate_parsed_from_text(tmp_path, edges):
    (tmp_path / "inv_n84p168.spice").write_text(
        ".subckt inv_n84p168 a y vdd vss\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ note\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
        ".ends\n")
    gates = fixed_gates(tmp_path)
    assert gates == [("inv_n84p168", "sky130_fd_pr__pfet_01v8", 1.68, 0.15),
                     ("inv_n84p168", "sky130_fd_pr__nfet_01v8", 0.84, 0.15)]


def test_missing_kit_device_fails():
    with pytest.raises(ValueError):
        bin_edges(".subckt other d g s b\n.ends\n", "sky130_fd_pr__nfet_01v8")


def test_garbled_bin_fails():
    text = ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model n.1 nmos lmin=1.5e-7 wmin=4.2e-7\n.ends\n"
    with pytest.raises(ValueError):
        bin_edges(text, "sky130_fd_pr__nfet_01v8")


def test_missing_size_fails(tmp_path):
    (tmp_path / "inv_n42p84.spice").write_text(
        ".subckt inv_n42p84 a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(KeyError):
        fixed_gates(tmp_path)
