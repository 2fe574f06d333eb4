block currents
vddp vddp 0 {vdd}
vpre pre_n 0 {vdd}
vsae sae 0 0
rbl bl 0 1k
rblb blb 0 1k
xc bl blb pre_n sae dout vddp 0 column
vddp2 vddp2 0 {vdd}
xd 0 0 0 0 0 0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vddp2 0 row_decoder
vddp3 vddp3 0 {vdd}
xw 0 0 0 0 0 0 b0 bb0 b1 bb1 b2 bb2 b3 bb3 vddp3 0 write
.control
set num_threads=1
tran 1n 200n
let ic = -i(vddp)
let id = -i(vddp2)
let iw = -i(vddp3)
meas tran icm avg ic from=100n to=200n
wrdata dbg.txt ic v(xc.sense) v(xc.senseb) v(xc.head) v(xc.set) v(xc.reset) v(xc.q) v(xc.qb) v(xc.foot)
print ic[length(ic)-1]
quit
.endc
.end
