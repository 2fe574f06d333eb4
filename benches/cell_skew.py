import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel import skew  # noqa: E402

ROWS = 16
COLUMNS = 16
TABLE_CELL = (8, 8)
FORCE = 0.6                         # volts on the forced cells' low side
FIRST_SPAN = 6e-3                   # test offsets either side of zero in the first transient
RESOLUTION = 0.1e-3
TRANSIENTS = 4
PD_FALL = 1.5e-6
READ_AFTER = 7e-6                   # VDDA near 1.15 V at tt, 2 us after cells 3 mV off balance decide


DECK = """Cell skew: clear and power-up of the extracted array with an offset on each inner q pull-down

.include "{header}"
.include "{cells}"

* SUPPLIES
vdd vdd 0 {{vdd}}
vvref vref_s 0 {{vref}}
rvref vref_s vref 200
ibias vdd ibias {{ibias}}

* PINS
* power-down from the operating point, clear from 0.5 us, PD low at 1.5 us and CLR 100 ns later,
* as the macro's sequencer gives them
vpd pd_pin 0 pwl(0 {{vdd}} 1.5u {{vdd}} 1.5001u 0)
vclr clr_pin 0 pwl(0 0 0.5u 0 0.5001u {{vdd}} 1.6u {{vdd}} 1.6001u 0)
rpd pd_pin pd 1k
cpd pd 0 50f
rclr clr_pin clr 1k
cclr clr 0 50f

* ARRAY AND ITS NEIGHBOURS
* The columns are left out: the bitlines sit on array_supply's clamps through the whole window.
xctl 0 pd clr 0 0 0 0 0 0 0 0 0 0 0 0 0 rdy
+ a0 a1 a2 a3 wlen allon pre_n sae wen sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ pd_s clr_s hdr_on blclamp reg_on ret_s vddp vdd 0 control
xbias vdd 0 ibias pd_s clr_s nbias bias
xsup vdd 0 nbias pd_s clr_s hdr_on blclamp rdy vdda
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 array_supply
xret vdd 0 vref nbias reg_on ret_s 0 0 0 0 0 vdda retention
xdec a0 a1 a2 a3 wlen allon wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda 0 array
crdy rdy 0 20f

.control
set num_threads=1
option klu
option method=gear
save v(vdda) {saved}
tran 5n {stop} 0 5n
let last = length(time) - 1
let vdda_read = v(vdda)[last]
print vdda_read
{measures}
quit
.endc
.end
"""


def array_bounds(text):
    start = text.lower().find(".subckt array ")
    end = text.lower().find(".ends", start)
    if start < 0 or end < 0:
        sys.exit("cell_skew: no subcircuit array in $SIGNOFF_NETLIST")
    return start, end


def transient(index, cells_text, tests, folder, header):
    """{cell: q minus qb at the read} for one clear and ramp, with the given offsets on the test cells."""
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    start, end = array_bounds(cells_text)
    # Every offset is a DC source in series with a pull-down's gate, the same as lowering that
    # device's threshold by the offset. A test cell gets it on the pull-down that drives q, so the
    # offset that balances it is positive when the cell leans to 1.
    # A forced cell has the pull-down of its low side lifted by FORCE, so that side holds at VSS
    # through the clear's wordline kick and the whole ramp, and the cell sits in its final state
    # while the test cells decide. Cells forced either way are mirror images.
    high = {cell: FORCE for cell in cells if skew.role(*cell) is True}
    low = {cell: FORCE for cell in cells if skew.role(*cell) is False}
    array = skew.pulldown_offsets(cells_text[start:end], {**tests, **low})
    array = skew.pulldown_offsets(array, high, side="qb")
    netlist = folder / f"cells_{index}.spice"
    netlist.write_text(cells_text[:start] + array + cells_text[end:])

    names = {cell: f"d_{cell[0]}_{cell[1]}" for cell in cells}
    nodes = {cell: skew.node_names(*cell) for cell in cells}
    saved = " ".join(f"v(xarr.{q}) v(xarr.{qb})" for q, qb in nodes.values())
    measures = "\n".join(f"let {names[cell]} = v(xarr.{q})[last] - v(xarr.{qb})[last]\nprint {names[cell]}"
                         for cell, (q, qb) in nodes.items())
    deck = folder / f"skew_{index}.sp"
    deck.write_text(DECK.format(header=header, cells=netlist, saved=saved, stop=f"{PD_FALL + READ_AFTER:.6g}",
                                measures=measures))
    log = folder / f"skew_{index}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if done.returncode or skew.spice_failed(text):
        sys.exit(f"cell_skew: transient {index} failed, see {log}")
    values = skew.states(text, ["vdda_read", *names.values()])
    vdda = values["vdda_read"]

    # the neighbours of the test cells must have decided as forced, or the test cells' surroundings are not symmetric
    around = {(row + step_row, column + step_column) for row, column in tests
              for step_row, step_column in ((1, 0), (-1, 0), (0, 1), (0, -1))}
    wrong = [cell for cell in sorted(around)
             if not (abs(values[names[cell]]) > 0.5 * vdda and (values[names[cell]] > 0) == skew.role(*cell))]
    if wrong:
        sys.exit(f"cell_skew: {len(wrong)} forced cells did not reach their state in transient {index}, first {wrong[0]}")
    return {cell: values[names[cell]] for cell in tests}, vdda


def search(cells_text, folder, header):
    """{arrangement: (low, high)} around the balance of the test cells in each neighbour arrangement."""
    tests = [(row, column) for row in range(ROWS) for column in range(COLUMNS) if skew.role(row, column) == "test"]
    groups = {name: [cell for cell in tests if skew.role(cell[0], cell[1] + 1) == high]
              for name, high in (("right_high", True), ("left_high", False))}
    spans = {name: (-FIRST_SPAN, FIRST_SPAN) for name in groups}
    done = {}
    for index in range(1, TRANSIENTS + 1):
        offsets = {}
        for name, cells in groups.items():
            offsets.update(zip(cells, skew.spread(*spans[name], len(cells))))
        split, vdda = transient(index, cells_text, offsets, folder, header)

        for name, cells in groups.items():
            low, high = spans[name]
            decided = [(offsets[cell], split[cell] > 0) for cell in cells if abs(split[cell]) > 0.5 * vdda]
            metastable = [offsets[cell] for cell in cells if abs(split[cell]) <= 0.5 * vdda]
            ones = sum(state for _, state in decided)
            print(f"transient {index}, {name}: offsets {low * 1e3:.4f} to {high * 1e3:.4f} mV, {ones} of {len(cells)} "
                  f"test cells high, {len(metastable)} undecided, VDDA {vdda:.3f} V at the read")
            if name in done:
                continue
            if not decided:
                sys.exit(f"cell_skew: no {name} test cell decided in transient {index}")
            width = high - low
            if ones == len(decided):
                spans[name] = (high, high + 10 * width)
                continue
            if ones == 0:
                spans[name] = (low - 10 * width, low)
                continue
            low, high = skew.bracket(decided)
            if any(not low <= offset <= high for offset in metastable):
                sys.exit(f"cell_skew: an undecided {name} cell lies outside the bracket of the decided ones")
            spans[name] = (low, high)
            if high - low <= RESOLUTION * 1.001:
                done[name] = (low, high)
        if len(done) == len(groups):
            return done
    sys.exit(f"cell_skew: no bracket of {RESOLUTION * 1e3:.1f} mV in both arrangements after {TRANSIENTS} transients")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # EXTRACTED BALANCE
    start, end = array_bounds(cells_text)
    table = skew.balance(cells_text[start:end], *TABLE_CELL)
    print(f"couplings of xr{TABLE_CELL[0]}c{TABLE_CELL[1]} (aF): group, q, qb")
    for name, q, qb in table:
        print(f"  {name}: {q * 1e18:.2f} {qb * 1e18:.2f}")
    by_group = {name: (q, qb) for name, q, qb in table}
    print(f"q_cap_af = {by_group['total'][0] * 1e18:.2f}")
    print(f"qb_cap_af = {by_group['total'][1] * 1e18:.2f}")
    print(f"q_vdda_af = {by_group['vdda'][0] * 1e18:.2f}")
    print(f"qb_vdda_af = {by_group['vdda'][1] * 1e18:.2f}")
    print(f"cap_imbalance_af = {max(abs(q - qb) for name, q, qb in table if name != 'total') * 1e18:.3f}")

    # OFFSET SEARCH
    # The balance moves with the arrangement of the decided neighbours, so the figure is the mean
    # of the two arrangements, which occur equally often in a key.
    brackets = search(cells_text, folder, header)
    for name, (low, high) in brackets.items():
        print(f"cell_skew_{name}_mv = {(low + high) / 2 * 1e3:.4f}")
    print(f"cell_skew_bracket_mv = {max(high - low for low, high in brackets.values()) * 1e3:.4f}")
    # positive when the cell leans to 1 (q high)
    print(f"cell_skew_mv = {sum(low + high for low, high in brackets.values()) / 2 / len(brackets) * 1e3:.4f}")


if __name__ == "__main__":
    main()
