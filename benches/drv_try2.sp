Vetsel DRV of the critical row: DC butterflies, then stepped retention codes in transient

.include macro_fixture.inc
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy drv_macro
.nodeset v(xm.reg_on)=0
.nodeset v(xm.xcol0.q)=0 v(xm.xcol0.qb)={vdd} v(xm.xcol1.q)=0 v(xm.xcol1.qb)={vdd} v(xm.xcol2.q)=0 v(xm.xcol2.qb)={vdd} v(xm.xcol3.q)=0 v(xm.xcol3.qb)={vdd} v(xm.xcol4.q)=0 v(xm.xcol4.qb)={vdd} v(xm.xcol5.q)=0 v(xm.xcol5.qb)={vdd} v(xm.xcol6.q)=0 v(xm.xcol6.qb)={vdd} v(xm.xcol7.q)=0 v(xm.xcol7.qb)={vdd} v(xm.xcol8.q)=0 v(xm.xcol8.qb)={vdd} v(xm.xcol9.q)=0 v(xm.xcol9.qb)={vdd} v(xm.xcol10.q)=0 v(xm.xcol10.qb)={vdd} v(xm.xcol11.q)=0 v(xm.xcol11.qb)={vdd} v(xm.xcol12.q)=0 v(xm.xcol12.qb)={vdd} v(xm.xcol13.q)=0 v(xm.xcol13.qb)={vdd} v(xm.xcol14.q)=0 v(xm.xcol14.qb)={vdd} v(xm.xcol15.q)=0 v(xm.xcol15.qb)={vdd}
.include drv_macro.inc

* BUTTERFLY FORCING
* Used only for the DC butterflies; altered to 1e15 ohm before the transient. The array supply is
* forced at each level, and each node of row 15 in turn from the sweep source.
vlevel level 0 dc 0.3
rlevel xm.vdda level 1e15
vsw sw 0 dc 0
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

.control
* Pins are DC levels altered between stops, which the solver cannot see coming, so every advance
* after a change first stops at 10 ps and then at doubling offsets to keep the steps short at edges.
set num_threads=1
let vddv = @vdd[dc]
option itl1=500 itl2=500
set wr_singlescale
set wr_vecnames

option klu
set codes1 = ( 8 4 )
set codes0 = ( 8 )
* TRANSIENT
save vdd rdy xm.vdda v(xm.xarr.xr15c0.q) v(xm.xarr.xr15c1.q) v(xm.xarr.xr15c2.q) v(xm.xarr.xr15c3.q) v(xm.xarr.xr15c4.q) v(xm.xarr.xr15c5.q) v(xm.xarr.xr15c6.q) v(xm.xarr.xr15c7.q) v(xm.xarr.xr15c8.q) v(xm.xarr.xr15c9.q) v(xm.xarr.xr15c10.q) v(xm.xarr.xr15c11.q) v(xm.xarr.xr15c12.q) v(xm.xarr.xr15c13.q) v(xm.xarr.xr15c14.q) v(xm.xarr.xr15c15.q)
let now = 200n
stop when time > $&now
tran 20p 2m 0 100n
let vddv = v(vdd)[length(time) - 1]
alter vclr dc = $&vddv
let edge = now
let now = now + 1.2u
let offset = 10p
while edge + offset < now
  let mark = edge + offset
  delete all
  stop when time > $&mark
  resume
  let offset = 2 * offset
end
delete all
stop when time > $&now
resume
alter vpd dc = 0
let edge = now
let now = now + 100n
let offset = 10p
while edge + offset < now
  let mark = edge + offset
  delete all
  stop when time > $&mark
  resume
  let offset = 2 * offset
end
delete all
stop when time > $&now
resume
alter vclr dc = 0
let t_ramp = now
let waiting = 1
while waiting
  let edge = now
  let now = now + 500n
  let offset = 10p
  while edge + offset < now
    let mark = edge + offset
    delete all
    stop when time > $&mark
    resume
    let offset = 2 * offset
  end
  delete all
  stop when time > $&now
  resume
  if v(rdy)[length(time) - 1] gt vddv / 2
    let waiting = 0
  end
  if now - t_ramp > 20u
    let waiting = 0
  end
end
rusage totiter time
echo "ramp done $&now"
alter vaddr0 dc = $&vddv
alter vaddr1 dc = $&vddv
alter vaddr2 dc = $&vddv
alter vaddr3 dc = $&vddv

foreach pattern 1 0
  if $pattern = 1
    set codes = ( $codes1 )
  else
    set codes = ( $codes0 )
  end
  foreach code $codes
    * write the pattern into row 15
    let lv = $pattern * vddv
    alter vdin0 dc = $&lv
    alter vdin1 dc = $&lv
    alter vdin2 dc = $&lv
    alter vdin3 dc = $&lv
    alter vwe dc = $&vddv
    let g = 0
    while g < 4
      let lv = (g - 2 * floor(g / 2)) * vddv
      alter vcsel0 dc = $&lv
      let lv = floor(g / 2) * vddv
      alter vcsel1 dc = $&lv
      let edge = now
      let now = now + 10n
      let offset = 10p
      while edge + offset < now
        let mark = edge + offset
        delete all
        stop when time > $&mark
        resume
        let offset = 2 * offset
      end
      delete all
      stop when time > $&now
      resume
      alter vclk dc = $&vddv
      let edge = now
      let now = now + 10n
      let offset = 10p
      while edge + offset < now
        let mark = edge + offset
        delete all
        stop when time > $&mark
        resume
        let offset = 2 * offset
      end
      delete all
      stop when time > $&now
      resume
      alter vclk dc = 0
      let g = g + 1
    end
    alter vwe dc = 0

    * retention at the code: settle, then the 20 us hold
    let rest = $code
    let b = 0
    while b < 5
      set bs = "$&b"
      let lv = (rest - 2 * floor(rest / 2)) * vddv
      alter vcode{$bs} dc = $&lv
      let rest = floor(rest / 2)
      let b = b + 1
    end
    let edge = now
    let now = now + 20n
    let offset = 10p
    while edge + offset < now
      let mark = edge + offset
      delete all
      stop when time > $&mark
      resume
      let offset = 2 * offset
    end
    delete all
    stop when time > $&now
    resume
    let t_hold = now
    alter vret dc = $&vddv
    let edge = now
    let now = now + 24u
    let offset = 10p
    while edge + offset < now
      let mark = edge + offset
      delete all
      stop when time > $&mark
      resume
      let offset = 2 * offset
    end
    delete all
    stop when time > $&now
    resume
    alter vret dc = 0
    let t_restore = now

    * restore and wait for RDY
    let waiting = 1
    while waiting
      let edge = now
      let now = now + 200n
      let offset = 10p
      while edge + offset < now
        let mark = edge + offset
        delete all
        stop when time > $&mark
        resume
        let offset = 2 * offset
      end
      delete all
      stop when time > $&now
      resume
      if v(rdy)[length(time) - 1] gt vddv / 2
        let waiting = 0
      end
      if now - t_restore > 20u
        let waiting = 0
      end
    end
    let edge = now
    let now = now + 200n
    let offset = 10p
    while edge + offset < now
      let mark = edge + offset
      delete all
      stop when time > $&mark
      resume
      let offset = 2 * offset
    end
    delete all
    stop when time > $&now
    resume
    let last = length(time) - 1
    let held = 0
    let weight = 1
    let col = 0
    while col < 16
      set cs = "$&col"
      let bit = v(xm.xarr.xr15c{$cs}.q)[last] gt v(xm.vdda)[last] / 2
      let held = held + (bit eq $pattern) * weight
      let weight = 2 * weight
      let col = col + 1
    end
    rusage totiter time
    echo "drv pattern $pattern code $code held $&held hold $&t_hold restore $&t_restore"
  end
end
wrdata drv_q.txt v(xm.vdda) v(xm.xarr.xr15c0.q) v(xm.xarr.xr15c1.q) v(xm.xarr.xr15c2.q) v(xm.xarr.xr15c3.q) v(xm.xarr.xr15c4.q) v(xm.xarr.xr15c5.q) v(xm.xarr.xr15c6.q) v(xm.xarr.xr15c7.q) v(xm.xarr.xr15c8.q) v(xm.xarr.xr15c9.q) v(xm.xarr.xr15c10.q) v(xm.xarr.xr15c11.q) v(xm.xarr.xr15c12.q) v(xm.xarr.xr15c13.q) v(xm.xarr.xr15c14.q) v(xm.xarr.xr15c15.q)
quit
.endc
.end
