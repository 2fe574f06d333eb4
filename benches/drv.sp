Vetsel DRV of the critical row: DC butterflies, then stepped retention codes in transient

.include macro_fixture.inc
* the clock stays low but for the write pulses
vclk clk_s 0 dc 0
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy drv_macro
.include drv_macro.inc

* BUTTERFLY PINS
* Bench elements for the DC phase only. Each resistor is 1e15 ohm, open, outside it and 1 mohm
* in it. The step source walks the array supply through the levels, and at each level the forced
* node of every cell of row 15 from 0 to the level, up and down in turn, so one sweep covers
* every level without a fresh operating point between them. The 34 levels run from 84 mV to
* 612 mV, one step past code 31, because some fs_hot DRVs lie above 436 mV, the old top level.
vstep step 0 dc 0
bvdda level 0 v = 0.084 + 0.016 * floor((v(step) + 0.5) / 21)
bfrac frac 0 v = (v(step) - 21 * floor((v(step) + 0.5) / 21)) / 20
bodd odd 0 v = floor((v(step) + 0.5) / 21) - 2 * floor((v(step) + 0.5) / 42)
bsw sw 0 v = v(level) * (v(frac) + v(odd) * (1 - 2 * v(frac)))
rlevel xm.vdda level 1e15
* retention bias: wordline and both bitlines at VSS
rwl xm.wl15 0 1e15
rbl0 xm.bl0 0 1e15
rblb0 xm.blb0 0 1e15
rbl1 xm.bl1 0 1e15
rblb1 xm.blb1 0 1e15
rbl2 xm.bl2 0 1e15
rblb2 xm.blb2 0 1e15
rbl3 xm.bl3 0 1e15
rblb3 xm.blb3 0 1e15
rbl4 xm.bl4 0 1e15
rblb4 xm.blb4 0 1e15
rbl5 xm.bl5 0 1e15
rblb5 xm.blb5 0 1e15
rbl6 xm.bl6 0 1e15
rblb6 xm.blb6 0 1e15
rbl7 xm.bl7 0 1e15
rblb7 xm.blb7 0 1e15
rbl8 xm.bl8 0 1e15
rblb8 xm.blb8 0 1e15
rbl9 xm.bl9 0 1e15
rblb9 xm.blb9 0 1e15
rbl10 xm.bl10 0 1e15
rblb10 xm.blb10 0 1e15
rbl11 xm.bl11 0 1e15
rblb11 xm.blb11 0 1e15
rbl12 xm.bl12 0 1e15
rblb12 xm.blb12 0 1e15
rbl13 xm.bl13 0 1e15
rblb13 xm.blb13 0 1e15
rbl14 xm.bl14 0 1e15
rblb14 xm.blb14 0 1e15
rbl15 xm.bl15 0 1e15
rblb15 xm.blb15 0 1e15
* the gated periphery supply, held at VSS for the operating points as its power gate does
rvddp xm.vddp 0 1e15
* loop break of row 15
rq0 xm.xarr.xr15c0.q sw 1e15
rqb0 xm.xarr.xr15c0.qb sw 1e15
rq1 xm.xarr.xr15c1.q sw 1e15
rqb1 xm.xarr.xr15c1.qb sw 1e15
rq2 xm.xarr.xr15c2.q sw 1e15
rqb2 xm.xarr.xr15c2.qb sw 1e15
rq3 xm.xarr.xr15c3.q sw 1e15
rqb3 xm.xarr.xr15c3.qb sw 1e15
rq4 xm.xarr.xr15c4.q sw 1e15
rqb4 xm.xarr.xr15c4.qb sw 1e15
rq5 xm.xarr.xr15c5.q sw 1e15
rqb5 xm.xarr.xr15c5.qb sw 1e15
rq6 xm.xarr.xr15c6.q sw 1e15
rqb6 xm.xarr.xr15c6.qb sw 1e15
rq7 xm.xarr.xr15c7.q sw 1e15
rqb7 xm.xarr.xr15c7.qb sw 1e15
rq8 xm.xarr.xr15c8.q sw 1e15
rqb8 xm.xarr.xr15c8.qb sw 1e15
rq9 xm.xarr.xr15c9.q sw 1e15
rqb9 xm.xarr.xr15c9.qb sw 1e15
rq10 xm.xarr.xr15c10.q sw 1e15
rqb10 xm.xarr.xr15c10.qb sw 1e15
rq11 xm.xarr.xr15c11.q sw 1e15
rqb11 xm.xarr.xr15c11.qb sw 1e15
rq12 xm.xarr.xr15c12.q sw 1e15
rqb12 xm.xarr.xr15c12.qb sw 1e15
rq13 xm.xarr.xr15c13.q sw 1e15
rqb13 xm.xarr.xr15c13.qb sw 1e15
rq14 xm.xarr.xr15c14.q sw 1e15
rqb14 xm.xarr.xr15c14.qb sw 1e15
rq15 xm.xarr.xr15c15.q sw 1e15
rqb15 xm.xarr.xr15c15.qb sw 1e15

* STEP CONTROL
* Bench elements that only read nodes of the macro. Each pace source swings 1 pF with a sine, so
* the truncation error holds the step near a tenth of its period while its condition holds. The
* quiet part of a hold and the idle time after RDY have no pace and take the run's step limit.
* slow, 100 ns: the entry, the exit ramp and the 2 us after each RET edge
* ramp, 20 ns: the first ramp with RDY low, and the top of every ramp from 80 % of VDD. The first
* ramp's cells start from the clear with both nodes low, and at sf_cold ten of them were still
* undecided at 35 % of VDD, took 1 us steps there and held VDDA at 94.6 % of VDD.
* latch, 5 ns: the exit's pre-bias (RET low until exit_n is up), VDDA rising faster than about
* 0.3 V/us on an exit, the detector's sense node on its way to the set inverter's trip, and SET
* moving
* fine, 2 ns: the end of the pre-bias (exit_arm near the NAND's trip, exit_n rising) and the 90 ns
* after RDY rises, which hold the bitline clamps' release and the precharge
* With the ready latch unforced (ramp_n low, SET low) a step of 20 ns or more over a fast move of
* VDDA let Newton settle the latch in its other state, and RDY rose 0.35 us after RET fell with
* VDDA at 0.44 V. Each condition therefore starts before its edge. Once the pre-bias ends, VDDA
* rises at up to about 3 V/us for a few hundred ns, and the low nodes, coupled to VDDA, rise with
* it. Over steps of 50 to 70 ns there Newton put all 16 cells of the row on VDDA in one step.
.param hold=20u
vhold hold_time 0 dc {hold}
vfirst first 0 dc 1
bret_copy ret_copy 0 v = v(ret)
rret_late ret_copy ret_late 1meg
cret_late ret_late 0 1p
brdy_copy rdy_copy 0 v = v(rdy)
rrdy_late rdy_copy rdy_late 40k
crdy_late rdy_late 0 1p
bvdda_copy vdda_copy 0 v = v(xm.vdda)
rvdda_late vdda_copy vdda_late 100k
cvdda_late vdda_late 0 1p
bslow slow 0 v = ((abs(v(ret) - v(ret_late)) > {0.1 * vdd}) || (v(ret) < {0.5 * vdd} && v(rdy) < {0.5 * vdd}))
+ ? sin(6.2832 * time / 1u) : 0
rslow slow slow_load 1
cslow slow_load 0 1p
bramp ramp 0 v = (v(ret) < {0.5 * vdd} && v(rdy) < {0.5 * vdd} && (v(first) > 0.5 || v(xm.vdda) > {0.8 * vdd}))
+ ? sin(6.2832 * time / 200n) : 0
rramp ramp ramp_load 1
cramp ramp_load 0 1p
blatch latch 0 v = ((v(ret) < {0.5 * vdd} && v(xm.hdr_on) > {0.5 * vdd} && v(xm.xsup.exit_n) < {0.95 * vdd})
+ || (v(ret) < {0.5 * vdd} && v(xm.vdda) - v(vdda_late) > 0.03)
+ || (v(xm.xsup.detect) > {0.5 * vdd} && v(xm.xsup.sense) > {0.1 * vdd} && v(xm.xsup.sense) < {0.6 * vdd})
+ || (v(xm.xsup.set) > {0.05 * vdd} && v(xm.xsup.set) < {0.95 * vdd}))
+ ? sin(6.2832 * time / 50n) : 0
rlatch latch latch_load 1
clatch latch_load 0 1p
bfine fine 0 v = ((v(xm.hdr_on) > {0.5 * vdd} && v(xm.xsup.exit_arm) < {0.55 * vdd} && v(xm.xsup.exit_n) < {0.95 * vdd})
+ || v(rdy) - v(rdy_late) > {0.1 * vdd})
+ ? sin(6.2832 * time / 20n) : 0
rfine fine fine_load 1
cfine fine_load 0 1p

.control
set num_threads=1
option klu
* a low node near its DRV charges on 0.1 to 3 pA
option abstol=1e-14
* Every node gets 1e14 ohm to ground. Without it KLU finds the unpowered macro singular, the
* operating points fall back to a pseudo-transient one, and the transient after that crawls.
option rshunt=1e14
set wr_singlescale
set wr_vecnames
let vddv = @vdd[dc]
let vrefv = @vvref[dc]
let ibiasv = @iib[dc]
let half = vddv / 2
let holdv = @vhold[dc]

* BUTTERFLIES
* HSPICE compatibility, which the kit's models are read with, runs a full operating point at
* every DC point (about 113 iterations each on this netlist). It is switched off for the sweeps
* and back on for the transient. A command file must be read for ngspice to take the change.
* The sweeps also run with the macro unpowered: VDD, VREF, IBIAS and PD at VSS, so the
* periphery rests at VSS and no latch or gated supply of it wanders between points. The cells
* still see exactly the retention bias, because VDDA, WL15 and the bitlines are pinned and the
* cells' own wells sit on VDDA and VSS.
unset ngbehavior
shell printf '*ng_script\n' > drv_compat.cmd
source drv_compat.cmd
alter vdd dc = 0
alter vvref dc = 0
alter vibs dc = 0
alter iib dc = 0
alter vpd dc = 0
alter rlevel 1e-3
alter rwl 1e-3
alter rvddp 1e-3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rbl$c 1e-3
  alter rblb$c 1e-3
  alter rq$c 1e-3
end
save v(level) v(sw) v(xm.xarr.xr15c0.qb) v(xm.xarr.xr15c1.qb) v(xm.xarr.xr15c2.qb) v(xm.xarr.xr15c3.qb) v(xm.xarr.xr15c4.qb) v(xm.xarr.xr15c5.qb) v(xm.xarr.xr15c6.qb) v(xm.xarr.xr15c7.qb) v(xm.xarr.xr15c8.qb) v(xm.xarr.xr15c9.qb) v(xm.xarr.xr15c10.qb) v(xm.xarr.xr15c11.qb) v(xm.xarr.xr15c12.qb) v(xm.xarr.xr15c13.qb) v(xm.xarr.xr15c14.qb) v(xm.xarr.xr15c15.qb)
dc vstep 0 713 1
wrdata bf_q.txt v(level) v(sw) v(xm.xarr.xr15c0.qb) v(xm.xarr.xr15c1.qb) v(xm.xarr.xr15c2.qb) v(xm.xarr.xr15c3.qb) v(xm.xarr.xr15c4.qb) v(xm.xarr.xr15c5.qb) v(xm.xarr.xr15c6.qb) v(xm.xarr.xr15c7.qb) v(xm.xarr.xr15c8.qb) v(xm.xarr.xr15c9.qb) v(xm.xarr.xr15c10.qb) v(xm.xarr.xr15c11.qb) v(xm.xarr.xr15c12.qb) v(xm.xarr.xr15c13.qb) v(xm.xarr.xr15c14.qb) v(xm.xarr.xr15c15.qb)
delete all
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rq$c 1e15
  alter rqb$c 1e-3
end
save v(level) v(sw) v(xm.xarr.xr15c0.q) v(xm.xarr.xr15c1.q) v(xm.xarr.xr15c2.q) v(xm.xarr.xr15c3.q) v(xm.xarr.xr15c4.q) v(xm.xarr.xr15c5.q) v(xm.xarr.xr15c6.q) v(xm.xarr.xr15c7.q) v(xm.xarr.xr15c8.q) v(xm.xarr.xr15c9.q) v(xm.xarr.xr15c10.q) v(xm.xarr.xr15c11.q) v(xm.xarr.xr15c12.q) v(xm.xarr.xr15c13.q) v(xm.xarr.xr15c14.q) v(xm.xarr.xr15c15.q)
dc vstep 0 713 1
wrdata bf_qb.txt v(level) v(sw) v(xm.xarr.xr15c0.q) v(xm.xarr.xr15c1.q) v(xm.xarr.xr15c2.q) v(xm.xarr.xr15c3.q) v(xm.xarr.xr15c4.q) v(xm.xarr.xr15c5.q) v(xm.xarr.xr15c6.q) v(xm.xarr.xr15c7.q) v(xm.xarr.xr15c8.q) v(xm.xarr.xr15c9.q) v(xm.xarr.xr15c10.q) v(xm.xarr.xr15c11.q) v(xm.xarr.xr15c12.q) v(xm.xarr.xr15c13.q) v(xm.xarr.xr15c14.q) v(xm.xarr.xr15c15.q)
delete all
alter rlevel 1e15
alter rwl 1e15
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rbl$c 1e15
  alter rblb$c 1e15
  alter rqb$c 1e15
end
set ngbehavior=hsa
source drv_compat.cmd

* TRANSIENT
* Supplies and bias come back before the operating point, which is taken in power-down with
* VDDP still pinned at VSS, as its power gate holds it. The pin goes at the first stop.
* Powering up inside the transient instead, from the unpowered DC state, took minutes for
* the first 50 ns. The DC plots go first, since a stop is checked against the last plot's
* scale and would be dropped as lying in the past. drv_codes.py writes the stepped codes, the
* pins' waves and the sequencer's samples into drv_run.cmd.
option method=gear
save vdd rdy xm.vdda v(xm.xarr.xr15c0.q) v(xm.xarr.xr15c1.q) v(xm.xarr.xr15c2.q) v(xm.xarr.xr15c3.q) v(xm.xarr.xr15c4.q) v(xm.xarr.xr15c5.q) v(xm.xarr.xr15c6.q) v(xm.xarr.xr15c7.q) v(xm.xarr.xr15c8.q) v(xm.xarr.xr15c9.q) v(xm.xarr.xr15c10.q) v(xm.xarr.xr15c11.q) v(xm.xarr.xr15c12.q) v(xm.xarr.xr15c13.q) v(xm.xarr.xr15c14.q) v(xm.xarr.xr15c15.q)
destroy all
alter vdd dc = $&vddv
alter vpd dc = $&vddv
alter vibs dc = $&vddv
alter iib dc = $&ibiasv
alter vvref dc = $&vrefv
alter vaddr0 dc = $&vddv
alter vaddr1 dc = $&vddv
alter vaddr2 dc = $&vddv
alter vaddr3 dc = $&vddv
shell python3 $ROOT/benches/drv_codes.py $&vddv $&holdv
source drv_run.cmd
wrdata drv_q.txt v(xm.vdda) v(rdy) v(xm.xarr.xr15c0.q) v(xm.xarr.xr15c1.q) v(xm.xarr.xr15c2.q) v(xm.xarr.xr15c3.q) v(xm.xarr.xr15c4.q) v(xm.xarr.xr15c5.q) v(xm.xarr.xr15c6.q) v(xm.xarr.xr15c7.q) v(xm.xarr.xr15c8.q) v(xm.xarr.xr15c9.q) v(xm.xarr.xr15c10.q) v(xm.xarr.xr15c11.q) v(xm.xarr.xr15c12.q) v(xm.xarr.xr15c13.q) v(xm.xarr.xr15c14.q) v(xm.xarr.xr15c15.q)
quit
.endc
.end
