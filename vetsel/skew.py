"""Systematic skew of the drawn cell: the coupling table of its storage nodes and the offset search."""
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


def role(row, column, rows=16, columns=16):
    """"test" for a cell whose offset is searched, else the state (True for q high) that its own
    large offset forces.

    Test cells lie on even rows and columns, clear of the edge cells and their neighbours, so every
    neighbour of a test cell is a forced cell, and the two neighbours on opposite sides of it are
    forced to opposite states. Test cells fall into two arrangements, with the high neighbour on the
    left or on the right, which alternate along a row. Every row and column of test cells holds as
    many forced cells high as low: in trial runs, two extra forced cells one way in a column moved
    its test cells' balance by tens of millivolts, and in a row by millivolts.
    """
    if not (0 <= row < rows and 0 <= column < columns):
        raise ValueError(f"no cell ({row}, {column}) in a {rows} by {columns} array")
    if row % 2 == 0 and column % 2 == 0 and 1 < row < rows - 2 and 1 < column < columns - 2:
        return "test"
    if row % 2:
        return (row // 2) % 2 == 1
    if column % 2:
        return (column // 2) % 2 == 1
    return (row >= rows - 2) != (column >= columns - 2)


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


def pulldown_offsets(netlist, offsets, side="q"):
    """The netlist with a DC source in series with the gate of the pull-down that drives q (or qb
    for side "qb"), for each cell of {(row, column): volts}.

    The source lifts the gate above the opposite node, which is the same as lowering that device's
    threshold by the offset, so a positive offset pulls the driven node towards 0.
    """
    if side not in ("q", "qb"):
        raise ValueError(f"no side {side!r}")
    wanted = {}
    for (row, column), value in offsets.items():
        q, qb = node_names(row, column)
        drain, gate = (q, qb) if side == "q" else (qb, q)
        wanted[(drain, gate)] = (f"voffset_{side}_{row}_{column}", value)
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


def bracket(results):
    """(low, high) around the balancing offset from [(offset in volts, q high)].

    In order, the last offset that left q high and the first that left it low. Where the two
    overlap, the bracket is the mixed span between them, which shows cells that disturbed each other.
    """
    ones = [offset for offset, high in results if high]
    zeros = [offset for offset, high in results if not high]
    if not ones or not zeros:
        raise ValueError("every cell powered up to " + ("1" if ones else "0") + ", so the offsets do not bracket the balance"
                         if results else "no cell results")
    return min(max(ones), min(zeros)), max(max(ones), min(zeros))


def spread(low, high, count):
    """count offsets evenly from low to high."""
    if count < 2 or not high > low:
        raise ValueError("need two or more offsets over a rising span")
    step = (high - low) / (count - 1)
    return [low + step * index for index in range(count)]


def states(log, names):
    """{name: value} of the 'name = value' lines of an ngspice log, for every name asked for."""
    values = {}
    for name, number in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log):
        values[name.lower()] = float(number)
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ValueError(f"the log lacks {len(missing)} values, first {missing[0]}")
    return {name: values[name.lower()] for name in names}
