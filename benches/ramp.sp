Array supply: clear, ramp to RDY, retention entry at code 0 and exit, on the full array

* SUPPLIES
vdd vdd 0 {vdd}
vsup vdd vdd_supply 0
vvref vref_s 0 {vref}
rvref vref_s vref 200
ibias vdd ibias {ibias}

* PINS
* power-down from the operating point, clear 0.5 to 1.5 us, PD low at 1.5 us, CLR low 100 ns later,
* retention at code 0 from 20 to 30 us
vpd pd_pin 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
vclr clr_pin 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1.6u {vdd} 1.6001u 0)
vret ret_pin 0 pwl(0 0 20u 0 20.0001u {vdd} 30u {vdd} 30.0001u 0)
rpd pd_pin pd 1k
cpd pd 0 50f
rclr clr_pin clr 1k
cclr clr 0 50f
rret ret_pin ret 1k
cret ret 0 50f

* DEVICE UNDER TEST AND ITS NEIGHBOURS
* The access pins of control sit at VSS, so no wordline but the clear's rises and the bitlines
* float once RDY releases their clamps, since the columns are left out.
xctl 0 pd clr ret 0 0 0 0 0 0 0 0 0 0 0 0 rdy
+ a0 a1 a2 a3 wlen allon pre_n sae wen sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ pd_s clr_s hdr_on blclamp reg_on ret_s vddp vdd_supply 0 control
xbias vdd_supply 0 ibias pd_s clr_s nbias bias
xsup vdd_supply 0 nbias pd_s clr_s hdr_on blclamp rdy vdda
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 hdr_off array_supply
xret vdd_supply 0 vref nbias reg_on ret_s 0 0 0 0 0 vdda hdr_off retention
xdec a0 a1 a2 a3 wlen allon wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda 0 array
crdy rdy 0 20f

* MEASUREMENTS
.meas tran t_ramp trig v(pd) val='vdd/2' fall=1 targ v(vdda) val='0.95*vdd' rise=1
.meas tran t_rdy trig v(pd) val='vdd/2' fall=1 targ v(rdy) val='vdd/2' rise=1
.meas tran vdda_at_rdy find v(vdda) when v(rdy)='vdd/2' rise=1
.meas tran vdda_low min v(vdda) from=1.5u to=20u
.meas tran vdda_high max v(vdda) from=20u to=24u
.meas tran vdda_hold find v(vdda) at=29.9u
.meas tran vdda_exit_low min v(vdda) from=30u to=46u
.meas tran t_exit trig v(ret) val='vdd/2' fall=1 targ v(rdy) val='vdd/2' rise=2
.meas tran vdda_at_exit_rdy find v(vdda) when v(rdy)='vdd/2' rise=2
.meas tran reg_on_ramp max v(reg_on) from=1.5u to=19.9u
.meas tran reg_on_end find v(reg_on) at=46u
.meas tran t_ramp_us param='t_ramp*1e6'
.meas tran t_rdy_us param='t_rdy*1e6'
.meas tran rdy_vdda_pct param='vdda_at_rdy/vdd*100'
.meas tran vdda_min_mv param='vdda_low*1e3'
.meas tran vdda_over_mv param='(vdda_high-vdd)*1e3'
.meas tran vdda_hold_mv param='vdda_hold*1e3'
.meas tran exit_under_mv param='(vdda_exit_low-vdda_hold)*1e3'
.meas tran t_exit_us param='t_exit*1e6'
.meas tran exit_rdy_vdda_pct param='vdda_at_exit_rdy/vdd*100'
.meas tran reg_on_ramp_v param='reg_on_ramp'
.meas tran reg_on_end_v param='reg_on_end'

.control
set num_threads=1
option method=gear
save v(vdda) v(pd) v(ret) v(rdy) v(reg_on) v(xsup.header_gate)
* The step is limited to 5 ns. At 20 ns the RDY latch flipped in one long step 0.48 us after RET
* fell, with its set input low, and gave a false RDY at VDDA 0.27 V.
tran 5n 46u 0 5n
* quit here: ngspice reruns the measures at exit otherwise, and param measures fail there
quit
.endc
.end
