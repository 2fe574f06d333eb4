Vetsel power-down leakage

.include macro_fixture.inc
vclk clk_s 0 dc 0
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy vetsel_macro
.include ../cells/vetsel_macro.spice

* The operating point can leave latches undecided, so the current is averaged late in a transient.

.control
set num_threads=1
option klu
option method=gear
save vdd#branch vvref#branch xm.vdda xm.vddp
save vaddr0#branch vaddr1#branch vaddr2#branch vaddr3#branch vre#branch vwe#branch
save vcsel0#branch vcsel1#branch vdin0#branch vdin1#branch vdin2#branch vdin3#branch

* ACCESS PINS HIGH
* A pin left high in power-down is normal (the last address of a read-out is 15), and it is the
* worst case for current through the input latches into the gated periphery. CLK stays low.
let vddv = @vdd[dc]
foreach pin addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3
  alter @v{$pin}[dc] = vddv
end

* The macro rests in power-down throughout, so the step may grow to 200 ns.
tran 10n 10u 0 200n
meas tran i_vdd avg i(vdd) from=8u to=10u
meas tran i_vref avg i(vvref) from=8u to=10u
let i_pd_na = -1e9 * (i_vdd + i_vref)
echo "i_pd_na = $&i_pd_na"

* the pins' own current into the macro, which VDD does not carry
let i_pins_total = i(vaddr0) + i(vaddr1) + i(vaddr2) + i(vaddr3) + i(vre) + i(vwe)
let i_pins_total = i_pins_total + i(vcsel0) + i(vcsel1) + i(vdin0) + i(vdin1) + i(vdin2) + i(vdin3)
meas tran i_pins avg i_pins_total from=8u to=10u
let i_pins_na = -1e9 * i_pins
echo "i_pins_na = $&i_pins_na"
meas tran vddp_pd avg v(xm.vddp) from=8u to=10u
let vddp_pd_mv = 1e3 * vddp_pd
echo "vddp_pd_mv = $&vddp_pd_mv"
quit
.endc
.end
