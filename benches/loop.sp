Retention regulator loop gain at codes 0 and 31, loads 0 and 1 uA, on the real array and header

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 200
ibias vdd ibias {ibias}

* PINS IN RETENTION
* PD and CLR low, header off, bitlines clamped, wordlines off, regulator and its enables on
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd 1k
rclr low clr 1k
rhdr low hdr_on 1k
rblc high blclamp 1k
rreg high reg_on 1k
rret high ret 1k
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
rwl0 low wl0 1k
rwl1 low wl1 1k
rwl2 low wl2 1k
rwl3 low wl3 1k
rwl4 low wl4 1k
rwl5 low wl5 1k
rwl6 low wl6 1k
rwl7 low wl7 1k
rwl8 low wl8 1k
rwl9 low wl9 1k
rwl10 low wl10 1k
rwl11 low wl11 1k
rwl12 low wl12 1k
rwl13 low wl13 1k
rwl14 low wl14 1k
rwl15 low wl15 1k

* BLOCKS
xbias vdd 0 ibias pd clr nbias bias
xsup vdd 0 nbias pd clr hdr_on blclamp rdy vdda
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 hdr_off array_supply
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda 0 array
xret vdd 0 vref nbias reg_on ret code0 code1 code2 code3 code4 vdda hdr_off retention
iload vdda 0 0

* HELD STATE
* The loop is judged in the hold after the entry, with the entry latch set. The entry loop also
* has a DC solution with that latch balanced at mid-level, so a resistor holds the latch's output
* up. In the hold that output is at VDD and the resistor carries nothing.
rhold high xret.done 10k

* HELD DATA
* Left free, the solver parks every cell at its balance point, drawing a crowbar current that no
* hold has. At code 31 the cells are pushed into a checkerboard by sources that are idle once it
* is held. At code 0 the cells lie under their DRV and are left free.
vhold hold 0 0
.include loop_state.inc

* LOOP BREAK
* The sense resistor is opened for AC only, through its ac resistance, so the DC loop is the
* macro's. The capacitor drives the OTA's sense input from the test source.
cbreak xret.sense vtest 1t
vtest vtest 0 dc 0 ac 1

* MARGINS, WORST OF FOUR CASES
* Phase margin is taken wherever the gain is above 0 dB and gain margin wherever the phase is
* past -180 degrees, so a second crossing cannot hide.
.control
set num_threads=1
option klu
let vh = @vdd[dc]
set vdd_value = $&vh
save v(vdda) v(xret.sense)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xarr.xr{$row}c{$col}_q) v(xarr.xr{$row}c{$col}_qb)
  end
end
set pm_worst = 999
set gm_worst = 999
alter r.xret.xrsense.rbody ac=1e12
foreach code 0 31
  if $code = 31
    alter vhold dc = 1
    alter vc0 dc = $vdd_value
    alter vc1 dc = $vdd_value
    alter vc2 dc = $vdd_value
    alter vc3 dc = $vdd_value
    alter vc4 dc = $vdd_value
  end

  foreach load 0 1e-6
    alter iload dc = $load

    * cell states in this case's operating point
    op
    let vd = v(vdda)
    foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let qv = v(xarr.xr{$row}c{$col}_q)
        let qbv = v(xarr.xr{$row}c{$col}_qb)
        echo state code $code load $load row $row col $col q $&qv qb $&qbv vdda $&vd
      end
    end

    ac dec 40 10 1g
    let t = -v(vdda)/v(xret.sense)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let above = tdb gt 0
    let pm = vecmin(180 + tph + 1e9*(1 - above))
    let beyond = tph lt -180
    let gmg = -vecmax(tdb - 1e9*(1 - beyond))
    let dcgain = tdb[0]
    echo case code $code load $load pm $&pm gm $&gmg dc_gain_db $&dcgain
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
