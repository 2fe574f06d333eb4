.subckt column bl blb pre_n sae dout vddp vss

* PRECHARGE AND EQUALISER
* 1.0 um restores a bitline from a full write swing in well under a precharge phase
xpbl bl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb blb pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpeq bl pre_n blb vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SENSE ENABLE
* The latch foot fires two inverter delays after sae, so the isolation devices are already off
* and the latch never pulls on the bitlines.
xes sae saeb vddp vss inv
xed saeb saed vddp vss inv wn=0.84 wp=1.68

* ISOLATION
* 1.0 um: passes the split onto the latch nodes well before sae
xisl bl sae sense vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xislb blb sae senseb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
* NMOS pair: 2 x 0.5 um sets most of the offset, near 8 mV sigma at tt
xln sense senseb foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb senseb sense foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pair: short and 1 um wide, so the high side recovers before the output gates trip
xlp sense senseb vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb senseb sense vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* foot: 2 um keeps its drop small against the pair
xfoot foot saed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LATCH
* A side sets only with sae high, its own node low and the other node high. The NAND trips high
* and the NOR low, so the common-mode dip of both latch nodes can never set and reset together.
* senseb falls when bl is above blb.
xhs sense sae sensehb vddp vss nand2 wn=0.42 wp=0.84
xhr senseb sae sensebhb vddp vss nand2 wn=0.42 wp=0.84
xns senseb sensehb set vddp vss nor2 wn=0.84 wp=0.84
xnr sense sensebhb reset vddp vss nor2 wn=0.84 wp=0.84
xnq reset qb q vddp vss nor2
xnqb set q qb vddp vss nor2

* OUTPUT BUFFER
xbo qb dout vddp vss inv wn=0.84 wp=1.68
.ends
