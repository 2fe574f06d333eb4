.subckt bias vdd vss ibias pd clr nbias

* ENABLE
* on in every mode but plain power-down; long channels for power-down leakage
xinv_clr clr clr_n vdd vss inv l=0.5
xnand_on pd clr_n bias_on vdd vss nand2 l=0.5
xinv_off bias_on shutdown vdd vss inv l=0.5

* DIODE
* 4/4: long channel for matching, 1 uA sits near moderate inversion. Every mirror in the macro is
* ratioed to this device at its own L.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CUT AND GROUND
* nbias is cut and grounded in power-down, which turns off every mirror on it
xpass ibias bias_on nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xground nbias shutdown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
