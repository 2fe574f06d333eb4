Retention entry from the active array, codes 0 and 31, through the control block

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 200
ibias vdd ibias {ibias}

* PINS
* Active with the array up, then RET rises at 0.5 us with PD and CLR low and CLK gated low, and
* falls again after 6 us of retention
vlow low 0 0
vret ret_pin 0 pwl(0 0 0.5u 0 0.502u {vdd} 6.5u {vdd} 6.502u 0)
rret ret_pin ret 1k
rpd low pd 1k
rclr low clr 1k
rclk low clk 1k
ra0 low addr0 1k
ra1 low addr1 1k
ra2 low addr2 1k
ra3 low addr3 1k
rre low re 1k
rwe low we 1k
rcs0 low csel0 1k
rcs1 low csel1 1k
rd0 low din0 1k
rd1 low din1 1k
rd2 low din2 1k
rd3 low din3 1k
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* BLOCKS
* Wired as in the macro. The columns are left out: in retention their precharge is off and the
* bitlines are clamped, so they do not act on VDDA.
xctl clk pd clr ret addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3 rdy
+ a0 a1 a2 a3 wlen allon pre_n sae wen sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ pd_s clr_s hdr_on blclamp reg_on ret_s vddp vdd 0 control
xbias vdd 0 ibias pd_s clr_s nbias bias
xsup vdd 0 nbias pd_s clr_s hdr_on blclamp rdy vdda
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 hdr_off array_supply
xret vdd 0 vref nbias reg_on ret_s code0 code1 code2 code3 code4 vdda hdr_off retention
xdec a0 a1 a2 a3 wlen allon wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda 0 array

* START IN ACTIVE MODE
* header on and RDY set, so the regulator's enable starts clear
.ic v(vdda)={vdd} v(xsup.header_gate)=0 v(xsup.state)={vdd} v(xsup.state_n)=0
* checkerboard in the cells, since a symmetric cell left at its metastable point stays there
.ic v(xarr.xr0c0.q)={vdd} v(xarr.xr0c1.q)=0 v(xarr.xr0c2.q)={vdd} v(xarr.xr0c3.q)=0 v(xarr.xr0c4.q)={vdd} v(xarr.xr0c5.q)=0 v(xarr.xr0c6.q)={vdd} v(xarr.xr0c7.q)=0 v(xarr.xr0c8.q)={vdd} v(xarr.xr0c9.q)=0 v(xarr.xr0c10.q)={vdd} v(xarr.xr0c11.q)=0 v(xarr.xr0c12.q)={vdd} v(xarr.xr0c13.q)=0 v(xarr.xr0c14.q)={vdd} v(xarr.xr0c15.q)=0
.ic v(xarr.xr1c0.q)=0 v(xarr.xr1c1.q)={vdd} v(xarr.xr1c2.q)=0 v(xarr.xr1c3.q)={vdd} v(xarr.xr1c4.q)=0 v(xarr.xr1c5.q)={vdd} v(xarr.xr1c6.q)=0 v(xarr.xr1c7.q)={vdd} v(xarr.xr1c8.q)=0 v(xarr.xr1c9.q)={vdd} v(xarr.xr1c10.q)=0 v(xarr.xr1c11.q)={vdd} v(xarr.xr1c12.q)=0 v(xarr.xr1c13.q)={vdd} v(xarr.xr1c14.q)=0 v(xarr.xr1c15.q)={vdd}
.ic v(xarr.xr2c0.q)={vdd} v(xarr.xr2c1.q)=0 v(xarr.xr2c2.q)={vdd} v(xarr.xr2c3.q)=0 v(xarr.xr2c4.q)={vdd} v(xarr.xr2c5.q)=0 v(xarr.xr2c6.q)={vdd} v(xarr.xr2c7.q)=0 v(xarr.xr2c8.q)={vdd} v(xarr.xr2c9.q)=0 v(xarr.xr2c10.q)={vdd} v(xarr.xr2c11.q)=0 v(xarr.xr2c12.q)={vdd} v(xarr.xr2c13.q)=0 v(xarr.xr2c14.q)={vdd} v(xarr.xr2c15.q)=0
.ic v(xarr.xr3c0.q)=0 v(xarr.xr3c1.q)={vdd} v(xarr.xr3c2.q)=0 v(xarr.xr3c3.q)={vdd} v(xarr.xr3c4.q)=0 v(xarr.xr3c5.q)={vdd} v(xarr.xr3c6.q)=0 v(xarr.xr3c7.q)={vdd} v(xarr.xr3c8.q)=0 v(xarr.xr3c9.q)={vdd} v(xarr.xr3c10.q)=0 v(xarr.xr3c11.q)={vdd} v(xarr.xr3c12.q)=0 v(xarr.xr3c13.q)={vdd} v(xarr.xr3c14.q)=0 v(xarr.xr3c15.q)={vdd}
.ic v(xarr.xr4c0.q)={vdd} v(xarr.xr4c1.q)=0 v(xarr.xr4c2.q)={vdd} v(xarr.xr4c3.q)=0 v(xarr.xr4c4.q)={vdd} v(xarr.xr4c5.q)=0 v(xarr.xr4c6.q)={vdd} v(xarr.xr4c7.q)=0 v(xarr.xr4c8.q)={vdd} v(xarr.xr4c9.q)=0 v(xarr.xr4c10.q)={vdd} v(xarr.xr4c11.q)=0 v(xarr.xr4c12.q)={vdd} v(xarr.xr4c13.q)=0 v(xarr.xr4c14.q)={vdd} v(xarr.xr4c15.q)=0
.ic v(xarr.xr5c0.q)=0 v(xarr.xr5c1.q)={vdd} v(xarr.xr5c2.q)=0 v(xarr.xr5c3.q)={vdd} v(xarr.xr5c4.q)=0 v(xarr.xr5c5.q)={vdd} v(xarr.xr5c6.q)=0 v(xarr.xr5c7.q)={vdd} v(xarr.xr5c8.q)=0 v(xarr.xr5c9.q)={vdd} v(xarr.xr5c10.q)=0 v(xarr.xr5c11.q)={vdd} v(xarr.xr5c12.q)=0 v(xarr.xr5c13.q)={vdd} v(xarr.xr5c14.q)=0 v(xarr.xr5c15.q)={vdd}
.ic v(xarr.xr6c0.q)={vdd} v(xarr.xr6c1.q)=0 v(xarr.xr6c2.q)={vdd} v(xarr.xr6c3.q)=0 v(xarr.xr6c4.q)={vdd} v(xarr.xr6c5.q)=0 v(xarr.xr6c6.q)={vdd} v(xarr.xr6c7.q)=0 v(xarr.xr6c8.q)={vdd} v(xarr.xr6c9.q)=0 v(xarr.xr6c10.q)={vdd} v(xarr.xr6c11.q)=0 v(xarr.xr6c12.q)={vdd} v(xarr.xr6c13.q)=0 v(xarr.xr6c14.q)={vdd} v(xarr.xr6c15.q)=0
.ic v(xarr.xr7c0.q)=0 v(xarr.xr7c1.q)={vdd} v(xarr.xr7c2.q)=0 v(xarr.xr7c3.q)={vdd} v(xarr.xr7c4.q)=0 v(xarr.xr7c5.q)={vdd} v(xarr.xr7c6.q)=0 v(xarr.xr7c7.q)={vdd} v(xarr.xr7c8.q)=0 v(xarr.xr7c9.q)={vdd} v(xarr.xr7c10.q)=0 v(xarr.xr7c11.q)={vdd} v(xarr.xr7c12.q)=0 v(xarr.xr7c13.q)={vdd} v(xarr.xr7c14.q)=0 v(xarr.xr7c15.q)={vdd}
.ic v(xarr.xr8c0.q)={vdd} v(xarr.xr8c1.q)=0 v(xarr.xr8c2.q)={vdd} v(xarr.xr8c3.q)=0 v(xarr.xr8c4.q)={vdd} v(xarr.xr8c5.q)=0 v(xarr.xr8c6.q)={vdd} v(xarr.xr8c7.q)=0 v(xarr.xr8c8.q)={vdd} v(xarr.xr8c9.q)=0 v(xarr.xr8c10.q)={vdd} v(xarr.xr8c11.q)=0 v(xarr.xr8c12.q)={vdd} v(xarr.xr8c13.q)=0 v(xarr.xr8c14.q)={vdd} v(xarr.xr8c15.q)=0
.ic v(xarr.xr9c0.q)=0 v(xarr.xr9c1.q)={vdd} v(xarr.xr9c2.q)=0 v(xarr.xr9c3.q)={vdd} v(xarr.xr9c4.q)=0 v(xarr.xr9c5.q)={vdd} v(xarr.xr9c6.q)=0 v(xarr.xr9c7.q)={vdd} v(xarr.xr9c8.q)=0 v(xarr.xr9c9.q)={vdd} v(xarr.xr9c10.q)=0 v(xarr.xr9c11.q)={vdd} v(xarr.xr9c12.q)=0 v(xarr.xr9c13.q)={vdd} v(xarr.xr9c14.q)=0 v(xarr.xr9c15.q)={vdd}
.ic v(xarr.xr10c0.q)={vdd} v(xarr.xr10c1.q)=0 v(xarr.xr10c2.q)={vdd} v(xarr.xr10c3.q)=0 v(xarr.xr10c4.q)={vdd} v(xarr.xr10c5.q)=0 v(xarr.xr10c6.q)={vdd} v(xarr.xr10c7.q)=0 v(xarr.xr10c8.q)={vdd} v(xarr.xr10c9.q)=0 v(xarr.xr10c10.q)={vdd} v(xarr.xr10c11.q)=0 v(xarr.xr10c12.q)={vdd} v(xarr.xr10c13.q)=0 v(xarr.xr10c14.q)={vdd} v(xarr.xr10c15.q)=0
.ic v(xarr.xr11c0.q)=0 v(xarr.xr11c1.q)={vdd} v(xarr.xr11c2.q)=0 v(xarr.xr11c3.q)={vdd} v(xarr.xr11c4.q)=0 v(xarr.xr11c5.q)={vdd} v(xarr.xr11c6.q)=0 v(xarr.xr11c7.q)={vdd} v(xarr.xr11c8.q)=0 v(xarr.xr11c9.q)={vdd} v(xarr.xr11c10.q)=0 v(xarr.xr11c11.q)={vdd} v(xarr.xr11c12.q)=0 v(xarr.xr11c13.q)={vdd} v(xarr.xr11c14.q)=0 v(xarr.xr11c15.q)={vdd}
.ic v(xarr.xr12c0.q)={vdd} v(xarr.xr12c1.q)=0 v(xarr.xr12c2.q)={vdd} v(xarr.xr12c3.q)=0 v(xarr.xr12c4.q)={vdd} v(xarr.xr12c5.q)=0 v(xarr.xr12c6.q)={vdd} v(xarr.xr12c7.q)=0 v(xarr.xr12c8.q)={vdd} v(xarr.xr12c9.q)=0 v(xarr.xr12c10.q)={vdd} v(xarr.xr12c11.q)=0 v(xarr.xr12c12.q)={vdd} v(xarr.xr12c13.q)=0 v(xarr.xr12c14.q)={vdd} v(xarr.xr12c15.q)=0
.ic v(xarr.xr13c0.q)=0 v(xarr.xr13c1.q)={vdd} v(xarr.xr13c2.q)=0 v(xarr.xr13c3.q)={vdd} v(xarr.xr13c4.q)=0 v(xarr.xr13c5.q)={vdd} v(xarr.xr13c6.q)=0 v(xarr.xr13c7.q)={vdd} v(xarr.xr13c8.q)=0 v(xarr.xr13c9.q)={vdd} v(xarr.xr13c10.q)=0 v(xarr.xr13c11.q)={vdd} v(xarr.xr13c12.q)=0 v(xarr.xr13c13.q)={vdd} v(xarr.xr13c14.q)=0 v(xarr.xr13c15.q)={vdd}
.ic v(xarr.xr14c0.q)={vdd} v(xarr.xr14c1.q)=0 v(xarr.xr14c2.q)={vdd} v(xarr.xr14c3.q)=0 v(xarr.xr14c4.q)={vdd} v(xarr.xr14c5.q)=0 v(xarr.xr14c6.q)={vdd} v(xarr.xr14c7.q)=0 v(xarr.xr14c8.q)={vdd} v(xarr.xr14c9.q)=0 v(xarr.xr14c10.q)={vdd} v(xarr.xr14c11.q)=0 v(xarr.xr14c12.q)={vdd} v(xarr.xr14c13.q)=0 v(xarr.xr14c14.q)={vdd} v(xarr.xr14c15.q)=0
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c1.q)={vdd} v(xarr.xr15c2.q)=0 v(xarr.xr15c3.q)={vdd} v(xarr.xr15c4.q)=0 v(xarr.xr15c5.q)={vdd} v(xarr.xr15c6.q)=0 v(xarr.xr15c7.q)={vdd} v(xarr.xr15c8.q)=0 v(xarr.xr15c9.q)={vdd} v(xarr.xr15c10.q)=0 v(xarr.xr15c11.q)={vdd} v(xarr.xr15c12.q)=0 v(xarr.xr15c13.q)={vdd} v(xarr.xr15c14.q)=0 v(xarr.xr15c15.q)={vdd}

* SETTLE AND UNDERSHOOT, WORST OF THE TWO CODES
* The settle is the last time before the exit that VDDA is more than 8 mV from the code, counted
* from RET at half VDD. A run that never settles ends outside the band and reports the whole hold.
* t_reach_us is when VDDA first reaches the entry comparator's tap, three codes up. The header's
* turn-off overshoot is the highest VDDA above VDD in the hold.

* EXIT AT CODE 0
* Code 0 runs on past RET falling until RDY is up, or to 22 us after the exit. The exit time runs
* from RET at half VDD to RDY's first rise after it, and an RDY that never rises reads as 1 s.
.control
set num_threads=1
option method=gear
save v(vdda) v(ret) v(rdy) v(xret.done_n)
let vddv = @vdd[dc]
set settle_worst = 0
set under_worst = 999
set reach_worst = 0
set over_worst = -999
foreach code 31 0
  if $code = 31
    alter vc0 dc = $&vddv
    alter vc1 dc = $&vddv
    alter vc2 dc = $&vddv
    alter vc3 dc = $&vddv
    alter vc4 dc = $&vddv
    tran 2n 6.45u 0 10n
  else
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
    let rdy_up = 0.95*vddv
    stop when time > 7u when v(rdy) > $&rdy_up
    tran 2n 28.5u 0 10n
  end
  let vh = vddv
  let half = vh/2
  let ret_high = v(ret) gt half
  let t_ret = vecmin(time + 1*(1 - ret_high))
  let t_fall = 6.45u
  let held = (time gt t_ret) and (time lt t_fall)
  let target = 0.1 + 0.016*$code
  let err = v(vdda) - target
  let outside = (abs(err) gt 0.008) and held
  let settle = (vecmax(time*outside) - t_ret)*1e6
  let above_tap = (v(xret.done_n) gt half) and held
  let reach = (vecmax(time*above_tap) - t_ret)*1e6
  let under = vecmin(err + 10*(1 - held))*1000
  let over = vecmax(v(vdda) - 10*(1 - held) - vh)*1000
  echo case code $code settle_us $&settle reach_us $&reach under_mv $&under over_mv $&over
  if settle > $settle_worst
    set settle_worst = $&settle
  end
  if reach > $reach_worst
    set reach_worst = $&reach
  end
  if under < $under_worst
    set under_worst = $&under
  end
  if over > $over_worst
    set over_worst = $&over
  end
end
let ret_low = (v(ret) lt half) and (time gt t_ret)
let t_ret_fall = vecmin(time + 1*(1 - ret_low))
let rdy_after = (v(rdy) gt half) and (time gt t_ret_fall)
let t_exit_rdy = vecmin(time + 1*(1 - rdy_after))
let t_exit = (t_exit_rdy - t_ret_fall)*1e6
meas tran vdda_exit_rdy find v(vdda) when v(rdy)=$&half rise=1 td=$&t_ret_fall
meas tran vdda_exit_low min v(vdda) from=$&t_ret_fall to=$&t_exit_rdy
let exit_pct = 100*vdda_exit_rdy/vh
let exit_under = (vdda_exit_low - 0.1)*1000
echo t_settle_us = $settle_worst
echo t_reach_us = $reach_worst
echo vdda_under_mv = $under_worst
echo vdda_over_mv = $over_worst
echo t_exit_us = $&t_exit
echo exit_rdy_vdda_pct = $&exit_pct
echo exit_under_mv = $&exit_under
quit
.endc
.end
