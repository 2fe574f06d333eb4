Array supply: power-down, clear, ramp to RDY and retention entry on the full array

* SUPPLIES
vdd vdd 0 {vdd}
vsup vdd vdd_supply 0
ibias vdd ibias {ibias}

* CONTROL
* active until 1 us, power-down to 3 us, clear to 4 us, ramp, retention entry at 25 us
vpd pd_s 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
vclr clr_s 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
vhdr hdr_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 25u {vdd} 25.001u 0)
vblc blc_s 0 pwl(0 0 1u 0 1.001u {vdd} 22u {vdd} 22.001u 0 25u 0 25.001u {vdd})
vwl wl_s 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
rpd pd_s pd 1k
rclr clr_s clr 1k
rhdr hdr_s hdr_on 1k
rblc blc_s blclamp 1k

* WORDLINE DRIVERS
rwl0 wl_s wl0 1k
rwl1 wl_s wl1 1k
rwl2 wl_s wl2 1k
rwl3 wl_s wl3 1k
rwl4 wl_s wl4 1k
rwl5 wl_s wl5 1k
rwl6 wl_s wl6 1k
rwl7 wl_s wl7 1k
rwl8 wl_s wl8 1k
rwl9 wl_s wl9 1k
rwl10 wl_s wl10 1k
rwl11 wl_s wl11 1k
rwl12 wl_s wl12 1k
rwl13 wl_s wl13 1k
rwl14 wl_s wl14 1k
rwl15 wl_s wl15 1k

* RETENTION SINK
* Stands in for the regulator's entry sink: 5 uA from 25 us, fading out near 0.3 V so
* VDDA parks there as it would at a code.
vsink sink_on 0 pwl(0 0 25u 0 25.001u 1)
bsink vdda 0 i=v(sink_on)*5u*(1+tanh((v(vdda)-0.3)/0.03))/2

* DEVICE UNDER TEST
xbias vdd_supply 0 ibias pd clr nbias bias
xsup vdd_supply 0 nbias pd clr hdr_on blclamp rdy vdda
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 array_supply
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda 0 array
* estimated load of the retention block's mirror gates
cnbias nbias 0 100f

* start in active mode with the array up and the header on
.ic v(vdda)={vdd} v(xsup.header_gate)=0 v(xsup.state)={vdd} v(xsup.state_n)=0
* checkerboard in the cells, since a symmetric cell left at its metastable point by the
* operating point stays there and draws crowbar current without mismatch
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

* MEASUREMENTS
.meas tran t_ramp trig v(pd) val='vdd/2' fall=1 targ v(vdda) val='0.95*vdd' rise=1 td=3.5u
.meas tran vdda_low min v(vdda) from=4u to=25u
.meas tran vdda_high max v(vdda) from=25u to=29u
.meas tran vdda_at_rdy find v(vdda) when v(rdy)='vdd/2' rise=1 td=4u
.meas tran t_rdy trig v(pd) val='vdd/2' fall=1 targ v(rdy) val='vdd/2' rise=1 td=4u
.meas tran i_pd avg i(vsup) from=2.5u to=2.95u
.meas tran vdda_pd_high max v(vdda) from=1u to=3u
.meas tran q_pd_entry integ i(vsup) from=1u to=3u
.meas tran q_clear integ i(vsup) from=3u to=4u
.meas tran q_ramp integ i(vsup) from=4u to=22u
.meas tran t_ramp_us param='t_ramp*1e6'
.meas tran vdda_min_mv param='vdda_low*1e3'
.meas tran vdda_max_mv param='vdda_high*1e3'
.meas tran vdda_over_mv param='(vdda_high-vdd)*1e3'
.meas tran rdy_vdda_pct param='vdda_at_rdy/vdd*100'
.meas tran t_rdy_us param='t_rdy*1e6'
.meas tran i_pd_na param='i_pd*1e9'
.meas tran vdda_pd_max_mv param='vdda_pd_high*1e3'
.meas tran e_pd_entry_pj param='q_pd_entry*vdd*1e12'
.meas tran e_clear_pj param='q_clear*vdd*1e12'
.meas tran e_ramp_pj param='q_ramp*vdd*1e12'

.control
set num_threads=1
option method=gear
save v(vdda) v(pd) v(rdy) i(vsup) v(xsup.header_gate) v(xsup.sense) v(hdr_on) v(clr) v(nbias)
tran 5n 29u 0 20n
* quit here: ngspice reruns the measures at exit otherwise, and param measures fail there
quit
.endc
.end
