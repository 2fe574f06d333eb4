Retention regulator DC error over the 32 codes at 1 uA load

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 200
ibias vdd ibias {ibias}
vpd pd 0 0
vclr clr 0 0
xbias vdd 0 ibias pd clr nbias bias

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
rhdr_off vdd hdr_off 1k

* DUT AND LOAD
xret vdd 0 vref nbias reg_on ret code0 code1 code2 code3 code4 vdda hdr_off retention
iload vdda 0 1u

* HELD STATE
* The block is judged in the hold after its entry, with the entry latch set. The entry loop also
* has a DC solution with that latch balanced at mid-level, which the sweep can step into, so a
* resistor holds the latch's output up. In the hold that output is at VDD and the resistor carries
* nothing; latch_pull_na shows that it stayed so.
rhold vdd xret.done 10k

* ERRORS IN MV, WORST OVER THE 32 CODES
.meas dc err_max_mv max par('1000*(v(vdda)-0.1-0.016*floor(v(code)+0.5))')
.meas dc err_min_mv min par('1000*(v(vdda)-0.1-0.016*floor(v(code)+0.5))')
.meas dc tap_err_max_mv max par('1000*(v(xret.tap)-0.1-0.016*floor(v(code)+0.5))')
.meas dc tap_err_min_mv min par('1000*(v(xret.tap)-0.1-0.016*floor(v(code)+0.5))')
.meas dc ota_err_max_mv max par('1000*(v(vdda)-v(xret.tap))')
.meas dc ota_err_min_mv min par('1000*(v(vdda)-v(xret.tap))')
.meas dc latch_pull_na max par('1e9*(v(vdd)-v(xret.done))/10e3')

.control
set num_threads=1
dc vcode 0 31 1
.endc
.end
