.subckt column bl blb pre_n sae dout vddp vss

* PRECHARGE AND EQUALISER
* 1.0 um restores a bitline from a full write swing in well under a precharge phase
xpbl bl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb blb pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpeq bl pre_n blb vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only evens out the last few mV

* SENSE ENABLE
* The latch foot fires two inverter delays after sae, so the isolation devices are already off
* and the latch never pulls on the bitlines. The second inverter is doubled for the 2 um foot.
xes sae saeb vddp vss inv_n42p84
xed saeb saed vddp vss inv_n84p168

* ISOLATION
* 1.0 um: passes the split onto the latch nodes well before sae
xisl bl sae sense vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xislb blb sae senseb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
* NMOS pair: 2 x 0.5 um sets most of the offset, near 8 mV sigma at every corner
xln sense senseb foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb senseb sense foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pair: short and 1 um wide, so the high side recovers before the output gates trip
xlp sense senseb head vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb senseb sense head vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* head: the pair is powered only while sae is high. With the bitlines clamped to VSS the isolation
* devices are on, and an always-powered pair drew 15 uA a column from vddp into the clamps.
xhead head saeb vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the idle head is held at VSS, so no node of the latch floats while the bitlines are clamped
xheadn head saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* foot: 2 um keeps its drop small against the pair
xfoot foot saed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LATCH
* A side sets only with sae high, its own node low and the other node high. The NAND trips high
* and the NOR low, so the common-mode dip of both latch nodes can never set and reset together.
* senseb falls when bl is above blb. Weak NAND pull-downs and NOR pull-ups set the skew.
xhs sense sae sensehb vddp vss nand2_n42p84
xhr senseb sae sensebhb vddp vss nand2_n42p84
xns senseb sensehb set vddp vss nor2_n84p84
xnr sense sensebhb reset vddp vss nor2_n84p84
* default NOR latch, it only drives its twin and the buffer
xnq reset qb q vddp vss nor2_n42p168
xnqb set q qb vddp vss nor2_n42p168

* OUTPUT BUFFER
* doubled inverter for the dout wire to the pin
xbo qb dout vddp vss inv_n84p168
.ends
