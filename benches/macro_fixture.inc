* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 200
* IBIAS: 1 uA into the pin from a bench supply, with a 100 Mohm source resistance
vibs ibias_s 0 {vdd}
iib ibias_s ibias_m {ibias}
vibm ibias_m ibias 0
rib ibias 0 100meg

* CONTROL PINS
* Each pin is a DC level, altered by the bench's sequencer, through 1 kohm into 50 fF of bench wire,
* which gives edges of about 100 ps. The macro starts in power-down. Each bench drives clk_s itself.
rclk clk_s clk 1k
cclk clk 0 50f
vpd pd_s 0 dc {vdd}
rpd pd_s pd 1k
cpd pd 0 50f
vclr clr_s 0 dc 0
rclr clr_s clr 1k
cclr clr 0 50f
vret ret_s 0 dc 0
rret ret_s ret 1k
cret ret 0 50f
vcode0 code0_s 0 dc 0
rcode0 code0_s code0 1k
ccode0 code0 0 50f
vcode1 code1_s 0 dc 0
rcode1 code1_s code1 1k
ccode1 code1 0 50f
vcode2 code2_s 0 dc 0
rcode2 code2_s code2 1k
ccode2 code2 0 50f
vcode3 code3_s 0 dc 0
rcode3 code3_s code3 1k
ccode3 code3 0 50f
vcode4 code4_s 0 dc 0
rcode4 code4_s code4 1k
ccode4 code4 0 50f
vaddr0 addr0_s 0 dc 0
raddr0 addr0_s addr0 1k
caddr0 addr0 0 50f
vaddr1 addr1_s 0 dc 0
raddr1 addr1_s addr1 1k
caddr1 addr1 0 50f
vaddr2 addr2_s 0 dc 0
raddr2 addr2_s addr2 1k
caddr2 addr2 0 50f
vaddr3 addr3_s 0 dc 0
raddr3 addr3_s addr3 1k
caddr3 addr3 0 50f
vre re_s 0 dc 0
rre re_s re 1k
cre re 0 50f
vwe we_s 0 dc 0
rwe we_s we 1k
cwe we 0 50f
vcsel0 csel0_s 0 dc 0
rcsel0 csel0_s csel0 1k
ccsel0 csel0 0 50f
vcsel1 csel1_s 0 dc 0
rcsel1 csel1_s csel1 1k
ccsel1 csel1 0 50f
vdin0 din0_s 0 dc 0
rdin0 din0_s din0 1k
cdin0 din0 0 50f
vdin1 din1_s 0 dc 0
rdin1 din1_s din1 1k
cdin1 din1 0 50f
vdin2 din2_s 0 dc 0
rdin2 din2_s din2 1k
cdin2 din2 0 50f
vdin3 din3_s 0 dc 0
rdin3 din3_s din3 1k
cdin3 din3 0 50f

* OUTPUT LOADS
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f
crdy rdy 0 20f

