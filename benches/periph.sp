Periphery: decoder, write driver and column on one bitline pair of 16 cells

* SUPPLIES
vdd vdd 0 {vdd}
vpd vddp_dec 0 {vdd}
vpw vddp_wr 0 {vdd}
vpc vddp_col 0 {vdd}
vda vdda 0 {vdd}

* CONTROL
* One access phase per 20 ns cycle: write 0, read, write 1, read, write 0, read.
* Reads: pre_n at the clock rise, wlen +0.2 ns, sae and wlen off +0.8 ns.
* Writes: wen +0.1 ns, wlen +0.2 ns until the clock fall, wen off 0.1 ns later.
* Precharge returns 0.3 ns after the clock fall, once wlen and wen are low.
vclk clk 0 pwl(0n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0)
vpre pre_s 0 pwl(0n 0 20n 0 20.1n {vdd} 30.3n {vdd} 30.4n 0 40n 0 40.1n {vdd} 50.3n {vdd} 50.4n 0 60n 0 60.1n {vdd} 70.3n {vdd} 70.4n 0 80n 0 80.1n {vdd} 90.3n {vdd} 90.4n 0 100n 0 100.1n {vdd} 110.3n {vdd} 110.4n 0 120n 0 120.1n {vdd} 130.3n {vdd} 130.4n 0)
vwlen wlen_s 0 pwl(0n 0 20.2n 0 20.3n {vdd} 30n {vdd} 30.1n 0 40.2n 0 40.3n {vdd} 40.8n {vdd} 40.9n 0 60.2n 0 60.3n {vdd} 70n {vdd} 70.1n 0 80.2n 0 80.3n {vdd} 80.8n {vdd} 80.9n 0 100.2n 0 100.3n {vdd} 110n {vdd} 110.1n 0 120.2n 0 120.3n {vdd} 120.8n {vdd} 120.9n 0)
vsae sae_s 0 pwl(0n 0 40.8n 0 40.9n {vdd} 50n {vdd} 50.1n 0 80.8n 0 80.9n {vdd} 90n {vdd} 90.1n 0 120.8n 0 120.9n {vdd} 130n {vdd} 130.1n 0)
vwen wen_s 0 pwl(0n 0 20.1n 0 20.2n {vdd} 30.1n {vdd} 30.2n 0 60.1n 0 60.2n {vdd} 70.1n {vdd} 70.2n 0 100.1n 0 100.2n {vdd} 110.1n {vdd} 110.2n 0)
vdin din_s 0 pwl(0n 0 50n 0 50.1n {vdd} 90n {vdd} 90.1n 0)
rpre pre_s pre_n 1k
rwlen wlen_s wlen 1k
rsae sae_s sae 1k
rwen wen_s wen 1k
rdin din_s din 1k

* ROW 10 SELECTED, COLUMN GROUP 0
ra0 0 a0 1k
ra1 vdd a1 1k
ra2 0 a2 1k
ra3 vdd a3 1k
rallon 0 allon 1k
rsel0 vdd sel0 1k
rsel1 0 sel1 1k
rsel2 0 sel2 1k
rsel3 0 sel3 1k

* DECODER
xdec a0 a1 a2 a3 wlen allon wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp_dec 0 row_decoder

* COLUMN OF 16 CELLS
xc0 bl blb wl0 vdda 0 bitcell
xc1 bl blb wl1 vdda 0 bitcell
xc2 bl blb wl2 vdda 0 bitcell
xc3 bl blb wl3 vdda 0 bitcell
xc4 bl blb wl4 vdda 0 bitcell
xc5 bl blb wl5 vdda 0 bitcell
xc6 bl blb wl6 vdda 0 bitcell
xc7 bl blb wl7 vdda 0 bitcell
xc8 bl blb wl8 vdda 0 bitcell
xc9 bl blb wl9 vdda 0 bitcell
xc10 bl blb wl10 vdda 0 bitcell
xc11 bl blb wl11 vdda 0 bitcell
xc12 bl blb wl12 vdda 0 bitcell
xc13 bl blb wl13 vdda 0 bitcell
xc14 bl blb wl14 vdda 0 bitcell
xc15 bl blb wl15 vdda 0 bitcell
cbl bl 0 10f $ estimated wire
cblb blb 0 10f $ estimated wire

* ROW 10 LOAD
* The other 15 cells of the row add 30 access gates, taken with their channels on.
cwl wl10 0 16f $ estimated wire
xg0 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg7 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg8 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg9 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg11 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg12 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg13 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg14 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg15 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg16 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg17 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg18 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg19 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg20 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg21 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg22 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg23 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg24 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg25 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg26 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg27 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg28 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg29 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE DRIVER AND COLUMN
* Groups 1 to 3 stand for idle precharged bitlines.
xwr din wen sel0 sel1 sel2 sel3 bl blb vddp_wr vddp_wr vddp_wr vddp_wr vddp_wr vddp_wr vddp_wr 0 write
xcol bl blb pre_n sae dout vddp_col 0 column
cdout dout 0 5f $ estimated wire to the pin

* FIGURES
.meas tran wl_rise trig v(wl10) val='0.1*vdd' rise=1 targ v(wl10) val='0.9*vdd' rise=1
.meas tran wl_rise_ns param='wl_rise*1e9'

.meas tran t_one trig v(clk) val='vdd/2' rise=4 targ v(dout) val='vdd/2' td=80n rise=1
.meas tran t_zero trig v(clk) val='vdd/2' rise=6 targ v(dout) val='vdd/2' td=120n fall=1
.meas tran t_sense_ns param='max(t_one,t_zero)*1e9'

.meas tran q_init find v(xc10.q) at=55n
.meas tran q_one find v(xc10.q) at=75n
.meas tran q_zero find v(xc10.q) at=115n
.meas tran tw_one trig v(clk) val='vdd/2' rise=3 targ v(xc10.q) val='vdd/2' td=60n rise=1
.meas tran tw_zero trig v(clk) val='vdd/2' rise=5 targ v(xc10.q) val='vdd/2' td=100n fall=1
.meas tran t_write_ns param='max(tw_one,tw_zero)*1e9'
.meas tran write_ok param='(q_init < vdd/2) && (q_one > vdd/2) && (q_zero < vdd/2) ? 1 : 0'

.meas tran wl8_max max v(wl8)
.meas tran wl14_max max v(wl14)
.meas tran wl_idle_mv param='max(wl8_max,wl14_max)*1000'

.meas tran bl_one find v(bl) when v(sae)='vdd/2' rise=2
.meas tran blb_one find v(blb) when v(sae)='vdd/2' rise=2
.meas tran bl_zero find v(bl) when v(sae)='vdd/2' rise=3
.meas tran blb_zero find v(blb) when v(sae)='vdd/2' rise=3
.meas tran split_mv param='min(bl_one-blb_one, blb_zero-bl_zero)*1000'

* supply charge over the read of a 1, precharge restore included
.meas tran q_col integ i(vpc) from=80n to=100n
.meas tran e_col_read_fj param='-q_col*vdd*1e15'
.meas tran q_dec integ i(vpd) from=80n to=100n
.meas tran e_dec_read_fj param='-q_dec*vdd*1e15'

.control
set num_threads=1
save v(wl8) v(wl14) v(wl10) v(clk) v(dout) v(xc10.q) v(bl) v(blb) v(sae) i(vpc) i(vpd)
tran 20p 140n
* Batch mode would run the analysis a second time and lose the param measures.
quit
.endc
.end
