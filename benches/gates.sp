Gate cells smoke test
vdd vdd 0 {vdd}
vin a 0 pwl(0 0 1n 0 1.1n {vdd})
xi a y vdd 0 inv
xn a vdd y2 vdd 0 nand2
.meas tran tpd trig v(a) val='vdd/2' rise=1 targ v(y) val='vdd/2' fall=1
.control
set num_threads=1
tran 10p 3n
quit
.endc
.end
