Vetsel macro: power-down entry from an active array in the datasheet's order and with PD and CLR together

.include macro_fixture.inc
.include macro_active.inc

vclk clk_s 0 dc 0

* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy vetsel_macro
.include ../cells/vetsel_macro.spice


.control
set num_threads=1
option klu
option method=gear
save vdd#branch xm.vdda xm.xsup.header_gate pd clr
save @m.xm.xsup.xheader.msky130_fd_pr__pfet_01v8[id] @m.xm.xsup.xclamp_strong.msky130_fd_pr__nfet_01v8[id]
let vddv = @vdd[dc]
let t_pd = 0.3u
let t_end = t_pd + 1.5u
alter vpd dc = 0

* ENTRY IN THE DATASHEET'S ORDER
* PD rises, CLR follows 0.5 us later
let wave = vector(8)
let wave[0] = 0
let wave[1] = 0
let wave[2] = t_pd
let wave[3] = 0
let wave[4] = t_pd + 100p
let wave[5] = vddv
let wave[6] = t_end
let wave[7] = vddv
alter @vpd[pwl] = wave
let wave[2] = t_pd + 0.5u
let wave[4] = t_pd + 0.5u + 100p
alter @vclr[pwl] = wave
tran 1n $&t_end 0 2n uic
let header = abs(@m.xm.xsup.xheader.msky130_fd_pr__pfet_01v8[id])
let clamp = abs(@m.xm.xsup.xclamp_strong.msky130_fd_pr__nfet_01v8[id])
meas tran legal_header_peak max header from=$&t_pd to=$&t_end
meas tran legal_header_q integ header from=$&t_pd to=$&t_end
meas tran legal_clamp_peak max clamp from=$&t_pd to=$&t_end
meas tran legal_clamp_q integ clamp from=$&t_pd to=$&t_end
meas tran legal_vdd_q integ vdd#branch from=$&t_pd to=$&t_end
meas tran legal_gate_min min v(xm.xsup.header_gate) from=$&t_pd to=$&t_end
meas tran legal_gate_max max v(xm.xsup.header_gate) from=$&t_pd to=$&t_end
meas tran legal_vdda_min min v(xm.vdda) from=$&t_pd to=$&t_end
let header_peak_ua = 1e6 * legal_header_peak
let header_charge_pc = 1e12 * legal_header_q
let clamp_peak_ua = 1e6 * legal_clamp_peak
let clamp_charge_pc = 1e12 * legal_clamp_q
let vdd_charge_pc = -1e12 * legal_vdd_q
echo "legal_header_peak_ua = $&header_peak_ua"
echo "legal_header_charge_pc = $&header_charge_pc"
echo "legal_clamp_peak_ua = $&clamp_peak_ua"
echo "legal_clamp_charge_pc = $&clamp_charge_pc"
echo "legal_vdd_charge_pc = $&vdd_charge_pc"
echo "legal_gate_min_v = $&legal_gate_min"
echo "legal_gate_max_v = $&legal_gate_max"
echo "legal_vdda_min_v = $&legal_vdda_min"

* ENTRY WITH PD AND CLR TOGETHER
let wave[2] = t_pd
let wave[4] = t_pd + 100p
alter @vclr[pwl] = wave
tran 1n $&t_end 0 2n uic
let header = abs(@m.xm.xsup.xheader.msky130_fd_pr__pfet_01v8[id])
let clamp = abs(@m.xm.xsup.xclamp_strong.msky130_fd_pr__nfet_01v8[id])
meas tran forbidden_header_peak max header from=$&t_pd to=$&t_end
meas tran forbidden_header_q integ header from=$&t_pd to=$&t_end
meas tran forbidden_clamp_peak max clamp from=$&t_pd to=$&t_end
meas tran forbidden_clamp_q integ clamp from=$&t_pd to=$&t_end
meas tran forbidden_vdd_q integ vdd#branch from=$&t_pd to=$&t_end
meas tran forbidden_gate_min min v(xm.xsup.header_gate) from=$&t_pd to=$&t_end
meas tran forbidden_gate_max max v(xm.xsup.header_gate) from=$&t_pd to=$&t_end
meas tran forbidden_vdda_min min v(xm.vdda) from=$&t_pd to=$&t_end
let header_peak_ua = 1e6 * forbidden_header_peak
let header_charge_pc = 1e12 * forbidden_header_q
let clamp_peak_ua = 1e6 * forbidden_clamp_peak
let clamp_charge_pc = 1e12 * forbidden_clamp_q
let vdd_charge_pc = -1e12 * forbidden_vdd_q
echo "forbidden_header_peak_ua = $&header_peak_ua"
echo "forbidden_header_charge_pc = $&header_charge_pc"
echo "forbidden_clamp_peak_ua = $&clamp_peak_ua"
echo "forbidden_clamp_charge_pc = $&clamp_charge_pc"
echo "forbidden_vdd_charge_pc = $&vdd_charge_pc"
echo "forbidden_gate_min_v = $&forbidden_gate_min"
echo "forbidden_gate_max_v = $&forbidden_gate_max"
echo "forbidden_vdda_min_v = $&forbidden_vdda_min"

quit
.endc
.end
