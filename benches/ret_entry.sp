Retention entry from VDDA at VDD, codes 0 and 31, loads 0 and 1 uA

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 200
iib vdd ibn {ibias}
rib ibn nbias 1k
xnd nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
ven en 0 pwl(0 0 0.2u 0 0.2002u {vdd})
rreg en reg_on 1k
rret en ret 1k

* DUT AND LOAD
* The header is off, and its Miller capacitor goes to a gate held at VDD.
xret vdd 0 vref nbias reg_on ret code0 code1 code2 code3 code4 vdda retention
iload vdda 0 0
carr vdda 0 1.85p
chdr vdda hgate 6p
vhg hgate 0 {vdd}
.ic v(vdda)={vdd}

* SETTLE AND UNDERSHOOT, WORST OF FOUR CASES
.control
set num_threads=1
op
let vh = v(vdd)
set vdd_value = $&vh
set settle_worst = 0
set under_worst = 999
set sink_worst = 0
foreach code 0 31
  foreach load 0 1e-6
    if $code = 0
      alter vc0 dc = 0
      alter vc1 dc = 0
      alter vc2 dc = 0
      alter vc3 dc = 0
      alter vc4 dc = 0
    else
      alter vc0 dc = $vdd_value
      alter vc1 dc = $vdd_value
      alter vc2 dc = $vdd_value
      alter vc3 dc = $vdd_value
      alter vc4 dc = $vdd_value
    end
    alter iload dc = $load
    tran 2n 8u 0 10n
    let target = 0.1 + 0.016*$code
    let err = v(vdda) - target
    let outside = abs(err) gt 0.008
    let settle = (vecmax(time*outside) - 0.2e-6)*1e6
    let sinking = v(xret.done_n) gt $vdd_value/2
    let sink_off = (vecmax(time*sinking) - 0.2e-6)*1e6
    let under = vecmin(err)*1000
    echo case code $code load $load settle $&settle sink_off $&sink_off under $&under
    if settle > $settle_worst
      set settle_worst = $&settle
    end
    if sink_off > $sink_worst
      set sink_worst = $&sink_off
    end
    if under < $under_worst
      set under_worst = $&under
    end
  end
end
echo t_settle_us = $settle_worst
echo t_sink_off_us = $sink_worst
echo vdda_under_mv = $under_worst
.endc
.end
