.subckt row_decoder a0 a1 a2 a3 wlen allon wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* ADDRESS COMPLEMENTS
* default inverters, each drives two predecode gates
xia0 a0 a0b vddp vss inv_n42p84
xia1 a1 a1b vddp vss inv_n42p84
xia2 a2 a2b vddp vss inv_n42p84
xia3 a3 a3b vddp vss inv_n42p84
* allon is slow on eight NAND inputs, but the clear mode is not timed
xial allon allonb vddp vss inv_n42p84

* LOW PREDECODE, GATED BY WLEN
* allon forces every predecode line high, so all wordlines rise together in clear mode.
* Default gate sizes: a predecode line carries four row NAND inputs, about 7 fF.
xnl0 wlen a1b a0b nl0 vddp vss nand3_n126p84
xnl1 wlen a1b a0 nl1 vddp vss nand3_n126p84
xnl2 wlen a1 a0b nl2 vddp vss nand3_n126p84
xnl3 wlen a1 a0 nl3 vddp vss nand3_n126p84
xpl0 nl0 allonb pl0 vddp vss nand2_n84p84
xpl1 nl1 allonb pl1 vddp vss nand2_n84p84
xpl2 nl2 allonb pl2 vddp vss nand2_n84p84
xpl3 nl3 allonb pl3 vddp vss nand2_n84p84

* HIGH PREDECODE
xnh0 a3b a2b nh0 vddp vss nand2_n84p84
xnh1 a3b a2 nh1 vddp vss nand2_n84p84
xnh2 a3 a2b nh2 vddp vss nand2_n84p84
xnh3 a3 a2 nh3 vddp vss nand2_n84p84
xph0 nh0 allonb ph0 vddp vss nand2_n84p84
xph1 nh1 allonb ph1 vddp vss nand2_n84p84
xph2 nh2 allonb ph2 vddp vss nand2_n84p84
xph3 nh3 allonb ph3 vddp vss nand2_n84p84

* ROW NAND
* default NAND2 drives one wordline driver, 4.5 um of gate
xr0 pl0 ph0 wlb0 vddp vss nand2_n84p84
xr1 pl1 ph0 wlb1 vddp vss nand2_n84p84
xr2 pl2 ph0 wlb2 vddp vss nand2_n84p84
xr3 pl3 ph0 wlb3 vddp vss nand2_n84p84
xr4 pl0 ph1 wlb4 vddp vss nand2_n84p84
xr5 pl1 ph1 wlb5 vddp vss nand2_n84p84
xr6 pl2 ph1 wlb6 vddp vss nand2_n84p84
xr7 pl3 ph1 wlb7 vddp vss nand2_n84p84
xr8 pl0 ph2 wlb8 vddp vss nand2_n84p84
xr9 pl1 ph2 wlb9 vddp vss nand2_n84p84
xr10 pl2 ph2 wlb10 vddp vss nand2_n84p84
xr11 pl3 ph2 wlb11 vddp vss nand2_n84p84
xr12 pl0 ph3 wlb12 vddp vss nand2_n84p84
xr13 pl1 ph3 wlb13 vddp vss nand2_n84p84
xr14 pl2 ph3 wlb14 vddp vss nand2_n84p84
xr15 pl3 ph3 wlb15 vddp vss nand2_n84p84

* WORDLINE DRIVERS
* wp=3 meets the 0.6 ns rise into 32 access gates and 16 fF of wire at ss_cold
xd0 wlb0 wl0 vddp vss inv wn=1.5 wp=3
xd1 wlb1 wl1 vddp vss inv wn=1.5 wp=3
xd2 wlb2 wl2 vddp vss inv wn=1.5 wp=3
xd3 wlb3 wl3 vddp vss inv wn=1.5 wp=3
xd4 wlb4 wl4 vddp vss inv wn=1.5 wp=3
xd5 wlb5 wl5 vddp vss inv wn=1.5 wp=3
xd6 wlb6 wl6 vddp vss inv wn=1.5 wp=3
xd7 wlb7 wl7 vddp vss inv wn=1.5 wp=3
xd8 wlb8 wl8 vddp vss inv wn=1.5 wp=3
xd9 wlb9 wl9 vddp vss inv wn=1.5 wp=3
xd10 wlb10 wl10 vddp vss inv wn=1.5 wp=3
xd11 wlb11 wl11 vddp vss inv wn=1.5 wp=3
xd12 wlb12 wl12 vddp vss inv wn=1.5 wp=3
xd13 wlb13 wl13 vddp vss inv wn=1.5 wp=3
xd14 wlb14 wl14 vddp vss inv wn=1.5 wp=3
xd15 wlb15 wl15 vddp vss inv wn=1.5 wp=3
.ends
