Retention regulator DC error over the 32 codes at 1 uA load

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 200
iib vdd ibn {ibias}
rib ibn nbias 1k
xnd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
* One sweep source carries the code, decoded into five bits at VDD levels.
vcode code 0 0
bc0 c0 0 v=v(vdd)*(floor(v(code)+0.5)-2*floor((floor(v(code)+0.5))/2))
bc1 c1 0 v=v(vdd)*(floor((floor(v(code)+0.5))/2)-2*floor((floor(v(code)+0.5))/4))
bc2 c2 0 v=v(vdd)*(floor((floor(v(code)+0.5))/4)-2*floor((floor(v(code)+0.5))/8))
bc3 c3 0 v=v(vdd)*(floor((floor(v(code)+0.5))/8)-2*floor((floor(v(code)+0.5))/16))
bc4 c4 0 v=v(vdd)*(floor((floor(v(code)+0.5))/16)-2*floor((floor(v(code)+0.5))/32))
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rreg vdd reg_on 1k
rret vdd ret 1k

* DUT AND LOAD
xret vdd 0 vref nbias reg_on ret code0 code1 code2 code3 code4 vdda retention
iload vdda 0 1u
carr vdda 0 1.85p
chdr vdda vdd 6p

* ERRORS IN MV
.meas dc err_max_mv max par('1000*(v(vdda)-0.1-0.016*floor(v(code)+0.5))')
.meas dc err_min_mv min par('1000*(v(vdda)-0.1-0.016*floor(v(code)+0.5))')
.meas dc tap_err_max_mv max par('1000*(v(xret.tap)-0.1-0.016*floor(v(code)+0.5))')
.meas dc tap_err_min_mv min par('1000*(v(xret.tap)-0.1-0.016*floor(v(code)+0.5))')
.meas dc ota_err_max_mv max par('1000*(v(vdda)-v(xret.tap))')
.meas dc ota_err_min_mv min par('1000*(v(vdda)-v(xret.tap))')

.control
set num_threads=1
dc vcode 0 31 1
.endc
.end
