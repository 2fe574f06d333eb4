import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vetsel import skew  # noqa: E402

ROWS = 16
COLUMNS = 16
CELL = (8, 8)                       # judged cell, and the one whose couplings are printed
SPAN = 3.2e-3                       # balance searched from -SPAN to +SPAN
RESOLUTION = 0.1e-3
PD_FALL = 1.5e-6
READ_AFTER = 7e-6                   # VDDA near 1.15 V at tt, 2 us after cells 3 mV off balance decide


DECK = """Cell skew: clear and power-up of the extracted array with one offset on every q pull-down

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
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 hdr_off array_supply
xret vdd 0 vref nbias reg_on ret_s 0 0 0 0 0 vdda hdr_off retention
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


def transient(index, cells_text, offset, folder, header):
    """{cell: q minus qb at the read} and VDDA at the read, for one clear and ramp."""
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    start, end = array_bounds(cells_text)
    # Every cell gets the same offset, a DC source in series with the gate of its q pull-down, the
    # same as lowering that device's threshold by the offset. With no mismatch every inner cell is
    # then alike, and the offset that balances them is positive when the cell leans to 1.
    netlist = folder / f"cells_{index}.spice"
    array = skew.pulldown_offsets(cells_text[start:end], {cell: offset for cell in cells})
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
    return {cell: values[names[cell]] for cell in cells}, values["vdda_read"]


def decide(index, cells_text, offset, folder, header):
    """Whether the judged cell powered up high with this offset on every q pull-down."""
    split, vdda = transient(index, cells_text, offset, folder, header)
    if abs(split[CELL]) < 0.5 * vdda:
        sys.exit(f"cell_skew: xr{CELL[0]}c{CELL[1]} undecided at VDDA {vdda:.3f} V in transient {index}")
    inner = [split[(row, column)] > 0 for row in range(1, ROWS - 1) for column in range(1, COLUMNS - 1)]
    print(f"transient {index}: offset {offset * 1e3:+.4f} mV, xr{CELL[0]}c{CELL[1]} "
          f"{'high' if split[CELL] > 0 else 'low'}, {sum(inner)} of {len(inner)} inner cells high")
    return split[CELL] > 0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # EXTRACTED BALANCE
    start, end = array_bounds(cells_text)
    table = skew.balance(cells_text[start:end], *CELL)
    print(f"couplings of xr{CELL[0]}c{CELL[1]} (aF): group, q, qb")
    for name, q, qb in table:
        print(f"  {name}: {q * 1e18:.2f} {qb * 1e18:.2f}")
    by_group = {name: (q, qb) for name, q, qb in table}
    print(f"q_cap_af = {by_group['total'][0] * 1e18:.2f}")
    print(f"qb_cap_af = {by_group['total'][1] * 1e18:.2f}")
    print(f"q_vdda_af = {by_group['vdda'][0] * 1e18:.2f}")
    print(f"qb_vdda_af = {by_group['vdda'][1] * 1e18:.2f}")
    print(f"cap_imbalance_af = {max(abs(q - qb) for name, q, qb in table if name != 'total') * 1e18:.3f}")

    # BISECTION
    low, high = -SPAN, SPAN
    index = 0
    while high - low > RESOLUTION * 1.001:
        index += 1
        middle = (low + high) / 2
        low, high = skew.narrow(low, high, middle, decide(index, cells_text, middle, folder, header))

    # A bracket on the edge of the span is confirmed at the edge itself.
    for edge, state in ((SPAN, False), (-SPAN, True)):
        if edge in (low, high) and decide(index + 1, cells_text, edge, folder, header) != state:
            sys.exit(f"cell_skew: the balance lies beyond {edge * 1e3:+.1f} mV")

    print(f"cell_skew_bracket_mv = {(high - low) * 1e3:.4f}")
    # positive when the cell leans to 1 (q high)
    print(f"cell_skew_mv = {(low + high) / 2 * 1e3:.4f}")


if __name__ == "__main__":
    main()
