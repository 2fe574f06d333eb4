.subckt vetsel_macro vdd vss vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy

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
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda vss array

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
