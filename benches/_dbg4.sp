column dc
vdd vdd 0 {vdd}
vibs ibs 0 {vdd}
iib ibs ibias 1u
xdio ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vx x 0 0
rx x 0 1k
vpre pre_n 0 {vdd}
vsae sae 0 0
rbl bl 0 1k
rblb blb 0 1k
xc bl blb pre_n sae dout vdd 0 column
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
.control
set num_threads=1
option rshunt=1e12
op
rusage all
dc vx 0 0.3 0.05
rusage all
quit
.endc
.end
