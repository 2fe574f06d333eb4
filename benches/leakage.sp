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
* The macro rests in power-down throughout, so the step may grow to 200 ns.
tran 10n 10u 0 200n
meas tran i_vdd avg i(vdd) from=8u to=10u
meas tran i_vref avg i(vvref) from=8u to=10u
let i_pd_na = -1e9 * (i_vdd + i_vref)
echo "i_pd_na = $&i_pd_na"
quit
.endc
.end
