.subckt write din wen sel0 sel1 sel2 sel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 vddp vss

* DATA DRIVERS
* wd follows din and wdb its complement. Only the low side moves a bitline, because the
* high side passes through an NMOS onto a bitline that is already precharged.
* default inverters, one driver input each
xid din dinb vddp vss inv_n42p84
xidd dinb dinbb vddp vss inv_n42p84
* 2 um pull-downs, in series with the mux, stay far stronger than the cell pull-up at sf_cold
xdw dinb wd vddp vss inv_n200p84
xdwb dinbb wdb vddp vss inv_n200p84

* MUX ENABLES
* A mux gate is high only with both wen and its sel, so a read never sees the data nodes.
* Default gates: an enable carries 4 um of mux gate and is not timing critical.
xng0 sel0 wen ng0 vddp vss nand2_n84p84
xng1 sel1 wen ng1 vddp vss nand2_n84p84
xng2 sel2 wen ng2 vddp vss nand2_n84p84
xng3 sel3 wen ng3 vddp vss nand2_n84p84
xeg0 ng0 g0 vddp vss inv_n42p84
xeg1 ng1 g1 vddp vss inv_n42p84
xeg2 ng2 g2 vddp vss inv_n42p84
xeg3 ng3 g3 vddp vss inv_n42p84

* COLUMN MUX
* 2 um NMOS passes, sized with the driver pull-downs
xm0 bl0 g0 wd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0 blb0 g0 wdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 bl1 g1 wd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 blb1 g1 wdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 bl2 g2 wd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 blb2 g2 wdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 bl3 g3 wd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 blb3 g3 wdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
