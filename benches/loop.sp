Retention regulator loop gain at codes 0 and 31, loads 0 and 1 uA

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
rreg vdd reg_on 1k
rret vdd ret 1k

* DUT AND LOAD
xret vdd 0 vref nbias reg_on ret code0 code1 code2 code3 code4 vdda retention
iload vdda 0 0
carr vdda 0 1.85p
chdr vdda vdd 6p

* LOOP BREAK
* The sense resistor is opened for AC only. The inductor keeps the DC loop closed and the
* capacitor drives the OTA's sense input from the test source.
lbreak vdda xret.sense 1t
cbreak xret.sense vtest 1t
vtest vtest 0 dc 0 ac 1

* MARGINS, WORST OF FOUR CASES
* Phase margin is taken wherever the gain is above 0 dB and gain margin wherever the phase is
* past -180 degrees, so a second crossing cannot hide.
.control
set num_threads=1
op
let vh = v(vdd)
set vdd_value = $&vh
alter r.xret.xrsense.rbody resistance=1e12
set pm_worst = 999
set gm_worst = 999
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
    ac dec 40 10 1g
    let t = -v(vdda)/v(xret.sense)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let above = tdb gt 0
    let pm = vecmin(180 + tph + 1e9*(1 - above))
    let beyond = tph lt -180
    let gmg = -vecmax(tdb - 1e9*(1 - beyond))
    echo case code $code load $load pm $&pm gm $&gmg
    if pm < $pm_worst
      set pm_worst = $&pm
    end
    if gmg < $gm_worst
      set gm_worst = $&gmg
    end
  end
end
echo phase_margin_deg = $pm_worst
echo gain_margin_db = $gm_worst
.endc
.end
