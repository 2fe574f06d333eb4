Vetsel macro: clear, ramp, 16 reads, 64 writes of the complement, 16 reads

.include macro_fixture.inc
vclk clk_s 0 dc 0
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy vetsel_macro
.include ../cells/vetsel_macro.spice


.control
* Pins are DC levels altered between stops, which the solver cannot see coming, so every advance
* after a change first stops at 10 ps and then at doubling offsets to keep the steps short at edges.
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save xm.xctl.fired xm.xctl.rbl_high xm.xctl.sae_n xm.xctl.acc xm.xctl.rfired xm.xctl.re_l xm.wlen xm.sae xm.pre_n xm.wen xm.wl0 xm.wl1 xm.wl2 xm.bl0 xm.blb0 xm.bl1 xm.blb1 xm.blclamp xm.vddp xm.xctl.rbl xm.a0 xm.a1 xm.sel0 xm.d0 xm.d1
save vdd clk rdy pd xm.vdda vdd#branch vvref#branch vibm#branch ibias vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
let r = 0
while r < 16
  set rs = "$&r"
  save xm.xarr.xr{$rs}c0.q xm.xarr.xr{$rs}c1.q xm.xarr.xr{$rs}c2.q xm.xarr.xr{$rs}c3.q xm.xarr.xr{$rs}c4.q xm.xarr.xr{$rs}c5.q xm.xarr.xr{$rs}c6.q xm.xarr.xr{$rs}c7.q xm.xarr.xr{$rs}c8.q xm.xarr.xr{$rs}c9.q xm.xarr.xr{$rs}c10.q xm.xarr.xr{$rs}c11.q xm.xarr.xr{$rs}c12.q xm.xarr.xr{$rs}c13.q xm.xarr.xr{$rs}c14.q xm.xarr.xr{$rs}c15.q
  let r = r + 1
end

let now = 200n
stop when time > $&now
tran 20p 80u 0 5n
let vddv = v(vdd)[length(time) - 1]
* KEY READ
* power-down, clear, ramp, RDY
let t_window = now
alter vpd dc = $&vddv
let edge = now
let now = now + 1u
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
let t_clear_end = now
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
let rdy_seen = 0
let timed_out = 0
while rdy_seen = 0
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
    let rdy_seen = 1
  end
  if now - t_clear_end > 20u
    let rdy_seen = 1
    let timed_out = 1
  end
end
let t_rdy = now - t_clear_end
let vdda_rdy = v(xm.vdda)[length(time) - 1]

* READ, WRITE THE COMPLEMENT, READ
let first_cell = 0 * vector(256)
let first_read = 0 * vector(256)
let second_cell = 0 * vector(256)
let second_read = 0 * vector(256)
let written = 0 * vector(256)
let t_reads = now
let phase = 0
while phase < 3
  let r = 0
  while r < 2
    let g = 0
    let groups = 1
    if phase = 1
      let groups = 4
    end
    while g < groups
      let a0 = r - 2 * floor(r / 2)
      let a1 = floor(r / 2) - 2 * floor(r / 4)
      let a2 = floor(r / 4) - 2 * floor(r / 8)
      let a3 = floor(r / 8) - 2 * floor(r / 16)
      let lv = a0 * vddv
      alter vaddr0 dc = $&lv
      let lv = a1 * vddv
      alter vaddr1 dc = $&lv
      let lv = a2 * vddv
      alter vaddr2 dc = $&lv
      let lv = a3 * vddv
      alter vaddr3 dc = $&lv
      if phase = 1
        alter vre dc = 0
        alter vwe dc = $&vddv
        let lv = (g - 2 * floor(g / 2)) * vddv
        alter vcsel0 dc = $&lv
        let lv = floor(g / 2) * vddv
        alter vcsel1 dc = $&lv
        let b = 0
        while b < 4
          set bs = "$&b"
          let k = 16 * r + 4 * g + b
          let written[k] = 1 - first_read[k]
          let lv = written[k] * vddv
          alter vdin{$bs} dc = $&lv
          let b = b + 1
        end
      else
        alter vre dc = $&vddv
        alter vwe dc = 0
      end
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
      if r = 0
        if g = 0
          if phase = 0
            let vdda_access = v(xm.vdda)[length(time) - 1]
          end
        end
      end
      alter vclk dc = $&vddv
      let edge = now
      let now = now + 9.8n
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
      if phase = 0
        let c = 0
        set rs = "$&r"
        while c < 16
          set cs = "$&c"
          let last = length(time) - 1
          let k = 16 * r + c
          let first_read[k] = v(dout{$cs})[last] gt vddv / 2
          let first_cell[k] = v(xm.xarr.xr{$rs}c{$cs}.q)[last] gt v(xm.vdda)[last] / 2
          let c = c + 1
        end
      end
      if phase = 2
        let c = 0
        set rs = "$&r"
        while c < 16
          set cs = "$&c"
          let last = length(time) - 1
          let k = 16 * r + c
          let second_read[k] = v(dout{$cs})[last] gt vddv / 2
          let second_cell[k] = v(xm.xarr.xr{$rs}c{$cs}.q)[last] gt v(xm.vdda)[last] / 2
          let c = c + 1
        end
      end
      alter vclk dc = 0
      let edge = now
      let now = now + 200p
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
      if phase = 0
        if r = 1
          let t_reads_end = now
        end
      end
      let g = g + 1
    end
    let r = r + 1
  end
  alter vre dc = 0
  alter vwe dc = 0
  let phase = phase + 1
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

* FIGURES
let misread = mean(first_read ne first_cell) * 256
let readback = mean((second_read ne written) or (second_cell ne written)) * 256
let errors = misread + readback + 256 * timed_out
let ones_pct = 100 * mean(first_cell)
let t_rdy_us = t_rdy * 1e6
let vdda_rdy_pct = 100 * vdda_rdy / vddv
let vdda_access_pct = 100 * vdda_access / vddv
echo "errors = $&errors"
echo "misread_bits = $&misread"
echo "readback_errors = $&readback"
echo "ones_pct = $&ones_pct"
echo "t_rdy_us = $&t_rdy_us"
echo "vdda_rdy_pct = $&vdda_rdy_pct"
echo "vdda_access_pct = $&vdda_access_pct"
echo "window marks $&t_window $&t_clear_end $&t_reads $&t_reads_end"
let r = 0
while r < 16
  let row = 0
  let weight = 1
  let c = 0
  while c < 16
    let row = row + first_cell[16 * r + c] * weight
    let weight = 2 * weight
    let c = c + 1
  end
  echo "power-up row $&r bits $&row"
  let r = r + 1
end
let i_vdd = -1 * vdd#branch
let i_vref = -1 * vvref#branch
let i_ibias = vibm#branch
wrdata dbg.txt v(xm.xctl.fired) v(xm.xctl.rbl_high) v(xm.xctl.sae_n) v(xm.xctl.acc) v(xm.xctl.rfired) v(xm.xctl.re_l) v(clk) v(xm.wlen) v(xm.sae) v(xm.pre_n) v(xm.wen) v(xm.wl0) v(xm.wl1) v(xm.bl0) v(xm.blb0) v(xm.bl1) v(xm.blb1) v(dout0) v(dout1) v(xm.xctl.rbl) v(xm.xarr.xr0c0.q) v(xm.xarr.xr0c1.q) v(xm.xarr.xr1c0.q) v(xm.blclamp) v(xm.a0)
wrdata supply.txt i_vdd v(vdd) i_vref v(vref) i_ibias v(ibias)
quit
.endc
.end
