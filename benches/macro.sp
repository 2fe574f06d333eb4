Vetsel macro: clear, ramp, 16 reads, 64 writes of the complement, 16 reads

.include macro_fixture.inc

* CLOCK
* Gated low until the key read's accesses, then 50 MHz. The first rising edge comes 17 us after PD
* falls, after RDY at every corner; the sequencer checks RDY there.
.param t_key = 15.2u
.param t_clock = {t_key + 17u}
vclk clk_s 0 pulse(0 {vdd} {t_clock} 100p 100p 9.9n 20n)
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy vetsel_macro
.include ../cells/vetsel_macro.spice


.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save vdd clk rdy pd xm.vdda vdd#branch vvref#branch vibm#branch ibias vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
let r = 0
while r < 16
  set rs = "$&r"
  save xm.xarr.xr{$rs}c0.q xm.xarr.xr{$rs}c1.q xm.xarr.xr{$rs}c2.q xm.xarr.xr{$rs}c3.q xm.xarr.xr{$rs}c4.q xm.xarr.xr{$rs}c5.q xm.xarr.xr{$rs}c6.q xm.xarr.xr{$rs}c7.q xm.xarr.xr{$rs}c8.q xm.xarr.xr{$rs}c9.q xm.xarr.xr{$rs}c10.q xm.xarr.xr{$rs}c11.q xm.xarr.xr{$rs}c12.q xm.xarr.xr{$rs}c13.q xm.xarr.xr{$rs}c14.q xm.xarr.xr{$rs}c15.q
  let r = r + 1
end
let vddv = @vdd[dc]

* SCHEDULE
* Mode pins and data are DC levels altered at stops. A stop lands on the first time step past its
* time, up to 5 ns late, so every change is made 8 ns before a rising edge and every sample 9 ns
* after one; only the clock, a pulse source, needs exact edges. The first power-up brings the
* array up once, so the measured window starts from an active array entering power-down, as after
* a DRV test. PD and CLR then rise together and the clear lasts 1.2 us.
let t_first = 200n
let t_window = 14.0u
let clock_spec = @vclk[pulse]
let t_clock = clock_spec[2]
let t_key = t_clock - 17u
let now = t_first
stop when time > $&now
tran 20p 40u 0 5n
alter vclr dc = $&vddv
let now = t_first + 1.2u
delete all
stop when time > $&now
resume
alter vpd dc = 0
let now = now + 100n
delete all
stop when time > $&now
resume
alter vclr dc = 0
let now = t_window
delete all
stop when time > $&now
resume
alter vpd dc = $&vddv
alter vclr dc = $&vddv
let now = t_key
delete all
stop when time > $&now
resume
alter vpd dc = 0
let now = now + 100n
delete all
stop when time > $&now
resume
alter vclr dc = 0

* READ, WRITE THE COMPLEMENT, READ
let first_cell = 0 * vector(256)
let first_read = 0 * vector(256)
let second_cell = 0 * vector(256)
let second_read = 0 * vector(256)
let written = 0 * vector(256)
let cycle = 0
let phase = 0
while phase < 3
  let r = 0
  while r < 16
    let g = 0
    let groups = 1
    if phase = 1
      let groups = 4
    end
    while g < groups
      let rise = t_clock + 20n * cycle

      * inputs, 8 ns before the rising edge
      let now = rise - 8n
      delete all
      stop when time > $&now
      resume
      let rest = r
      let bit = 0
      while bit < 4
        set bs = "$&bit"
        let lv = (rest - 2 * floor(rest / 2)) * vddv
        alter vaddr{$bs} dc = $&lv
        let rest = floor(rest / 2)
        let bit = bit + 1
      end
      if phase = 1
        alter vre dc = 0
        alter vwe dc = $&vddv
        let lv = (g - 2 * floor(g / 2)) * vddv
        alter vcsel0 dc = $&lv
        let lv = floor(g / 2) * vddv
        alter vcsel1 dc = $&lv
        let bit = 0
        while bit < 4
          set bs = "$&bit"
          let k = 16 * r + 4 * g + bit
          let written[k] = 1 - first_read[k]
          let lv = written[k] * vddv
          alter vdin{$bs} dc = $&lv
          let bit = bit + 1
        end
      else
        alter vre dc = $&vddv
        alter vwe dc = 0
      end

      * samples, 9 ns after the rising edge
      let now = rise + 9n
      delete all
      stop when time > $&now
      resume
      let last = length(time) - 1
      if cycle = 0
        let rdy_first = v(rdy)[last] gt vddv / 2
        let vdda_access = v(xm.vdda)[last]
      end
      if phase ne 1
        set rs = "$&r"
        let c = 0
        while c < 16
          set cs = "$&c"
          let k = 16 * r + c
          let bit_read = v(dout{$cs})[last] gt vddv / 2
          let bit_cell = v(xm.xarr.xr{$rs}c{$cs}.q)[last] gt v(xm.vdda)[last] / 2
          if phase = 0
            let first_read[k] = bit_read
            let first_cell[k] = bit_cell
          else
            let second_read[k] = bit_read
            let second_cell[k] = bit_cell
          end
          let c = c + 1
        end
      end
      if phase = 0
        let t_reads_end = rise + 20n
      end
      let cycle = cycle + 1
      let g = g + 1
    end
    let r = r + 1
  end
  let phase = phase + 1
end
alter vre dc = 0
alter vwe dc = 0
let now = t_clock + 20n * cycle
delete all
stop when time > $&now
resume

* FIGURES
let half = vddv / 2
meas tran t_rdy_key when v(rdy)=$&half rise=2
let t_rdy_us = 1e6 * (t_rdy_key - t_key)
let misread = 256 * mean(first_read ne first_cell)
let readback = 256 * mean((second_read ne written) or (second_cell ne written))
let errors = misread + readback + 256 * (1 - rdy_first)
let ones_pct = 100 * mean(first_cell)
let vdda_access_pct = 100 * vdda_access / vddv
echo "errors = $&errors"
echo "misread_bits = $&misread"
echo "readback_errors = $&readback"
echo "ones_pct = $&ones_pct"
echo "t_rdy_us = $&t_rdy_us"
echo "vdda_access_pct = $&vdda_access_pct"
echo "window marks $&t_window $&t_key $&t_rdy_key $&t_clock $&t_reads_end"
let r = 0
while r < 16
  let row_cell = 0
  let row_read = 0
  let weight = 1
  let c = 0
  while c < 16
    let row_cell = row_cell + first_cell[16 * r + c] * weight
    let row_read = row_read + second_read[16 * r + c] * weight
    let weight = 2 * weight
    let c = c + 1
  end
  echo "power-up row $&r bits $&row_cell read back $&row_read"
  let r = r + 1
end
let i_vdd = -1 * vdd#branch
let i_vref = -1 * vvref#branch
let i_ibias = vibm#branch
wrdata supply.txt i_vdd v(vdd) i_vref v(vref) i_ibias v(ibias) v(xm.vdda) v(rdy) v(pd)
quit
.endc
.end
