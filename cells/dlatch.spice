.subckt dlatch d en q vdd vss
xen en enb vdd vss inv_n42p84

* INPUT STAGE
* A clocked inverter, so D reaches transistor gates only. A pin left high in power-down would
* otherwise drive a source or drain into this supply, which is then held at VSS.
xip1 i1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
xip2 n1 enb i1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
xin2 n1 en i2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
xin1 i2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* n1 is the inverse of D, so q is taken after one inverter
xi1 n1 q vdd vss inv_n42p84

* weak keeper, clocked so the input stage never fights it
xkp1 k1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
xkp2 n1 en k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
xkn2 n1 enb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
xkn1 k2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
.ends
