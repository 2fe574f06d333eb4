"""Systematic skew of the drawn cell: the coupling table of its storage nodes and the offsets on its pull-downs."""
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# Net groups of the coupling table, in print order
GROUPS = ["vdda", "vss", "own wordline", "other wordlines", "own bitline", "other bitline",
          "other columns' bitlines", "each other", "neighbours' nodes", "other"]


def farads(word):
    """A SPICE capacitance value in farads."""
    match = re.fullmatch(rf"({NUMBER})([afpnum]?)f?", word.strip().lower())
    if not match:
        raise ValueError(f"not a capacitance: {word!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def node_names(row, column):
    """The storage nodes of cell (row, column) as the flat extracted array names them."""
    return f"xr{row}c{column}_q", f"xr{row}c{column}_qb"


def couplings(netlist, q, qb):
    """{other net: farads} for q and for qb, summed over every capacitor of the netlist."""
    found = {q: {}, qb: {}}
    for line in netlist.splitlines():
        parts = line.split()
        if len(parts) < 4 or not parts[0].lower().startswith("c"):
            continue
        first, second = parts[1].lower(), parts[2].lower()
        for node, other in ((first, second), (second, first)):
            if node in found:
                found[node][other] = found[node].get(other, 0.0) + farads(parts[3])
    if not found[q] or not found[qb]:
        raise ValueError(f"no capacitor of {q} or {qb} in the netlist")
    return found[q], found[qb]


def group(net, side, row, column):
    """The table group of a net coupled to the q side ("q") or the qb side ("qb") of cell (row, column)."""
    own, other = (f"bl{column}", f"blb{column}") if side == "q" else (f"blb{column}", f"bl{column}")
    if net == "vdda":
        return "vdda"
    if net in ("vss", "0", "gnd"):
        return "vss"
    if net == f"wl{row}":
        return "own wordline"
    if re.fullmatch(r"wl\d+", net):
        return "other wordlines"
    if net == own:
        return "own bitline"
    if net == other:
        return "other bitline"
    if re.fullmatch(r"blb?\d+", net):
        return "other columns' bitlines"
    if net in node_names(row, column):
        return "each other"
    if re.fullmatch(r"xr\d+c\d+_qb?", net):
        return "neighbours' nodes"
    return "other"


def balance(netlist, row, column):
    """[(group, q farads, qb farads)] for cell (row, column) of the flat extracted array, with a total."""
    q, qb = node_names(row, column)
    sides = couplings(netlist, q, qb)
    table = {name: [0.0, 0.0] for name in GROUPS}
    for index, (side, caps) in enumerate(zip(("q", "qb"), sides)):
        for net, value in caps.items():
            table[group(net, side, row, column)][index] += value
    rows = [(name, *table[name]) for name in GROUPS if table[name] != [0.0, 0.0]]
    rows.append(("total", sum(sides[0].values()), sum(sides[1].values())))
    return rows


def pulldown_offsets(netlist, offsets):
    """The netlist with a DC source in series with the gate of the pull-down that drives q, for
    each cell of {(row, column): volts}.

    The source lifts the gate above qb, which is the same as lowering that device's threshold by
    the offset, so a positive offset pulls q towards 0.
    """
    wanted = {}
    for (row, column), value in offsets.items():
        q, qb = node_names(row, column)
        wanted[(q, qb)] = (f"voffset_{row}_{column}", value)
    lines = netlist.split("\n")
    found = {}
    for index, line in enumerate(lines):
        parts = line.split()
        if len(parts) < 6 or not parts[0].lower().startswith("x") or "nfet" not in parts[5].lower():
            continue
        if parts[4].lower() not in ("vss", "0") or not re.search(r"(?<![\w.])w=0\.84(?![\d])", line):
            continue
        gate, ends = parts[2].lower(), {parts[1].lower(), parts[3].lower()}
        for drain in ends - {"vss", "0"}:
            if (drain, gate) in wanted and len(ends) == 2:
                found.setdefault((drain, gate), []).append(index)
    for key, (source, value) in wanted.items():
        if len(found.get(key, [])) != 1:
            raise ValueError(f"expected one pull-down of {key[0]}, found {len(found.get(key, []))}")
    for key, (source, value) in sorted(wanted.items(), key=lambda item: -found[item[0]][0]):
        index = found[key][0]
        parts = lines[index].split()
        parts[2] = f"{key[1]}_offset"
        lines[index] = " ".join(parts)
        lines.insert(index + 1, f"{source} {key[1]}_offset {key[1]} dc {value:.9g}")
    return "\n".join(lines)


def spice_failed(log):
    """Whether an ngspice log shows an error, an abort or a measure that found nothing."""
    return bool(re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                          r"no such vector|failed!|unable to open", log))


def narrow(low, high, middle, q_high):
    """The half of (low, high) that holds the balance, after a run at offset middle.

    A cell left high by middle needs a larger offset on its q pull-down to balance, so the upper
    half is kept.
    """
    if not low < middle < high:
        raise ValueError(f"{middle} does not lie inside ({low}, {high})")
    return (middle, high) if q_high else (low, middle)


def states(log, names):
    """{name: value} of the 'name = value' lines of an ngspice log, for every name asked for."""
    values = {}
    for name, number in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log):
        values[name.lower()] = float(number)
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ValueError(f"the log lacks {len(missing)} values, first {missing[0]}")
    return {name: values[name.lower()] for name in names}
