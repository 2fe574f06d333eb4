.subckt critical_row wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda vss

* ROW 15
xr15c0 bl0 blb0 wl15 vdda vss bitcell
xr15c1 bl1 blb1 wl15 vdda vss bitcell
xr15c2 bl2 blb2 wl15 vdda vss bitcell
xr15c3 bl3 blb3 wl15 vdda vss bitcell
xr15c4 bl4 blb4 wl15 vdda vss bitcell
xr15c5 bl5 blb5 wl15 vdda vss bitcell
xr15c6 bl6 blb6 wl15 vdda vss bitcell
xr15c7 bl7 blb7 wl15 vdda vss bitcell
xr15c8 bl8 blb8 wl15 vdda vss bitcell
xr15c9 bl9 blb9 wl15 vdda vss bitcell
xr15c10 bl10 blb10 wl15 vdda vss bitcell
xr15c11 bl11 blb11 wl15 vdda vss bitcell
xr15c12 bl12 blb12 wl15 vdda vss bitcell
xr15c13 bl13 blb13 wl15 vdda vss bitcell
xr15c14 bl14 blb14 wl15 vdda vss bitcell
xr15c15 bl15 blb15 wl15 vdda vss bitcell

* OTHER ROWS
* The 240 cells of rows 0 to 14 hold a 1, and their leakage and junction capacitance are lumped.
* The lumped devices are tied, not cross-coupled, so they cannot regenerate into a crowbar on VDDA.
* off pull-up of the low side and off pull-down of the high side, 240 of each
xolpu vss vdda vdda vdda sky130_fd_pr__pfet_01v8 w=100.8 l=0.15 ad=29.23 as=29.23 pd=202.18 ps=202.18
xolpd vdda vss vss vss sky130_fd_pr__nfet_01v8 w=201.6 l=0.15 ad=58.46 as=58.46 pd=403.78 ps=403.78
* 15 access devices on each bitline, to the high node on BL and the low node on BLB
xoab0 bl0 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb0 blb0 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab1 bl1 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb1 blb1 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab2 bl2 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb2 blb2 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab3 bl3 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb3 blb3 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab4 bl4 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb4 blb4 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab5 bl5 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb5 blb5 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab6 bl6 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb6 blb6 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab7 bl7 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb7 blb7 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab8 bl8 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb8 blb8 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab9 bl9 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb9 blb9 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab10 bl10 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb10 blb10 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab11 bl11 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb11 blb11 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab12 bl12 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb12 blb12 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab13 bl13 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb13 blb13 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab14 bl14 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb14 blb14 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoab15 bl15 vss vdda vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18
xoabb15 blb15 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18

* ESTIMATED WIRE, as in the array
cwl0 wl0 vss 16f
cwl1 wl1 vss 16f
cwl2 wl2 vss 16f
cwl3 wl3 vss 16f
cwl4 wl4 vss 16f
cwl5 wl5 vss 16f
cwl6 wl6 vss 16f
cwl7 wl7 vss 16f
cwl8 wl8 vss 16f
cwl9 wl9 vss 16f
cwl10 wl10 vss 16f
cwl11 wl11 vss 16f
cwl12 wl12 vss 16f
cwl13 wl13 vss 16f
cwl14 wl14 vss 16f
cwl15 wl15 vss 16f
cbl0 bl0 vss 10f
cblb0 blb0 vss 10f
cbl1 bl1 vss 10f
cblb1 blb1 vss 10f
cbl2 bl2 vss 10f
cblb2 blb2 vss 10f
cbl3 bl3 vss 10f
cblb3 blb3 vss 10f
cbl4 bl4 vss 10f
cblb4 blb4 vss 10f
cbl5 bl5 vss 10f
cblb5 blb5 vss 10f
cbl6 bl6 vss 10f
cblb6 blb6 vss 10f
cbl7 bl7 vss 10f
cblb7 blb7 vss 10f
cbl8 bl8 vss 10f
cblb8 blb8 vss 10f
cbl9 bl9 vss 10f
cblb9 blb9 vss 10f
cbl10 bl10 vss 10f
cblb10 blb10 vss 10f
cbl11 bl11 vss 10f
cblb11 blb11 vss 10f
cbl12 bl12 vss 10f
cblb12 blb12 vss 10f
cbl13 bl13 vss 10f
cblb13 blb13 vss 10f
cbl14 bl14 vss 10f
cblb14 blb14 vss 10f
cbl15 bl15 vss 10f
cblb15 blb15 vss 10f
cvdda vdda vss 30f
.ends

.subckt drv_macro vdd vss vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy

* CONTROL
xctl clk pd clr ret addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3 rdy
+ a0 a1 a2 a3 wlen allon pre_n sae wen sel0 sel1 sel2 sel3 d0 d1 d2 d3
+ pd_s clr_s hdr_on blclamp reg_on ret_s vddp vdd vss control

* SUPPLIES
xbias vdd vss ibias pd_s clr_s nbias bias
xsup vdd vss nbias pd_s clr_s hdr_on blclamp rdy vdda bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 hdr_off array_supply
xret vdd vss vref nbias reg_on ret_s code0 code1 code2 code3 code4 vdda hdr_off retention

* ARRAY AND ROWS
xdec a0 a1 a2 a3 wlen allon wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda vss critical_row

* COLUMNS
xcol0 bl0 blb0 pre_n sae dout0 vddp vss column
xcol1 bl1 blb1 pre_n sae dout1 vddp vss column
xcol2 bl2 blb2 pre_n sae dout2 vddp vss column
xcol3 bl3 blb3 pre_n sae dout3 vddp vss column
xcol4 bl4 blb4 pre_n sae dout4 vddp vss column
xcol5 bl5 blb5 pre_n sae dout5 vddp vss column
xcol6 bl6 blb6 pre_n sae dout6 vddp vss column
xcol7 bl7 blb7 pre_n sae dout7 vddp vss column
xcol8 bl8 blb8 pre_n sae dout8 vddp vss column
xcol9 bl9 blb9 pre_n sae dout9 vddp vss column
xcol10 bl10 blb10 pre_n sae dout10 vddp vss column
xcol11 bl11 blb11 pre_n sae dout11 vddp vss column
xcol12 bl12 blb12 pre_n sae dout12 vddp vss column
xcol13 bl13 blb13 pre_n sae dout13 vddp vss column
xcol14 bl14 blb14 pre_n sae dout14 vddp vss column
xcol15 bl15 blb15 pre_n sae dout15 vddp vss column

* WRITE DRIVERS
* driver b serves column 4 x group + b
xwr0 d0 wen sel0 sel1 sel2 sel3 bl0 blb0 bl4 blb4 bl8 blb8 bl12 blb12 vddp vss write
xwr1 d1 wen sel0 sel1 sel2 sel3 bl1 blb1 bl5 blb5 bl9 blb9 bl13 blb13 vddp vss write
xwr2 d2 wen sel0 sel1 sel2 sel3 bl2 blb2 bl6 blb6 bl10 blb10 bl14 blb14 vddp vss write
xwr3 d3 wen sel0 sel1 sel2 sel3 bl3 blb3 bl7 blb7 bl11 blb11 bl15 blb15 vddp vss write
.ends
