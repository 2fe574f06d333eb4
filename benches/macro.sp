Vetsel macro: clear, ramp, 16 reads, 64 writes of the complement, 16 reads

.include macro_fixture.inc

* CLOCK
* Gated low until the key read's accesses, then 50 MHz. The first rising edge comes 17 us after PD
* falls, after RDY at every corner; the first access checks RDY.
.param t_clock = 36.6u
vclk clk_s 0 pulse(0 {vdd} {t_clock} 100p 100p 9.9n 20n)

* ENERGY
* VDD, VREF and IBIAS pin power integrated on 1 pF, so v(energy) reads in pJ
benergy 0 energy i = -v(vdd) * i(vdd) - v(vref) * i(vvref) + v(ibias) * i(vibm)
cenergy energy 0 1p
renergy energy 0 1e15
* held at zero for the operating point, which would otherwise charge it to P times 1e15 ohm
.ic v(energy)=0

* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy vetsel_macro
.include ../cells/vetsel_macro.spice


.control
set num_threads=1
option klu
option method=gear
set wr_singlescale
set wr_vecnames
save rdy pd xm.vdda xm.reg_on xm.blclamp xm.pre_n xm.xsup.header_gate xm.xsup.sense energy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
let r = 0
while r < 16
  set rs = "$&r"
  save xm.xarr.xr{$rs}c0_q xm.xarr.xr{$rs}c1_q xm.xarr.xr{$rs}c2_q xm.xarr.xr{$rs}c3_q xm.xarr.xr{$rs}c4_q xm.xarr.xr{$rs}c5_q xm.xarr.xr{$rs}c6_q xm.xarr.xr{$rs}c7_q xm.xarr.xr{$rs}c8_q xm.xarr.xr{$rs}c9_q xm.xarr.xr{$rs}c10_q xm.xarr.xr{$rs}c11_q xm.xarr.xr{$rs}c12_q xm.xarr.xr{$rs}c13_q xm.xarr.xr{$rs}c14_q xm.xarr.xr{$rs}c15_q
  let r = r + 1
end
let vddv = @vdd[dc]
let half = vddv / 2
let clock_spec = @vclk[pulse]
let t_clock = clock_spec[2]
let t_key = t_clock - 17u
let t_window = t_key - 1.2u
let t_up = 1.2u

* MODE PINS
* The run starts in power-down, and a clear and a first ramp bring the array up, so the measured
* window opens on an active array entering power-down, as after a DRV test. PD and CLR then rise
* together and the clear lasts 1.2 us.
let wave = vector(14)
let wave[0] = 0
let wave[1] = vddv
let wave[2] = t_up
let wave[3] = vddv
let wave[4] = t_up + 100p
let wave[5] = 0
let wave[6] = t_window
let wave[7] = 0
let wave[8] = t_window + 100p
let wave[9] = vddv
let wave[10] = t_key
let wave[11] = vddv
let wave[12] = t_key + 100p
let wave[13] = 0
alter @vpd[pwl] = wave
let wave = vector(18)
let wave[0] = 0
let wave[1] = 0
let wave[2] = t_up - 1u
let wave[3] = 0
let wave[4] = t_up - 1u + 100p
let wave[5] = vddv
let wave[6] = t_up + 100n
let wave[7] = vddv
let wave[8] = t_up + 100n + 100p
let wave[9] = 0
let wave[10] = t_window
let wave[11] = 0
let wave[12] = t_window + 100p
let wave[13] = vddv
let wave[14] = t_key + 100n
let wave[15] = vddv
let wave[16] = t_key + 100n + 100p
let wave[17] = 0
alter @vclr[pwl] = wave

* ACCESS PINS
* 96 cycles: read rows 0 to 15, write the four groups of each row, read rows 0 to 15. Each pin
* changes 8 ns before its rising edge and returns low after the last cycle. Their corners are
* breakpoints, so the sequencer's stop for DIN lands on them rather than a step later.
let cycles = 96
let points = 2 * cycles + 3
let w_addr0 = 0 * vector(2 * points)
let w_addr1 = 0 * vector(2 * points)
let w_addr2 = 0 * vector(2 * points)
let w_addr3 = 0 * vector(2 * points)
let w_re = 0 * vector(2 * points)
let w_we = 0 * vector(2 * points)
let w_csel0 = 0 * vector(2 * points)
let w_csel1 = 0 * vector(2 * points)
let k = 0
while k < cycles
  let change = t_clock + 20n * k - 8n
  let row = k
  let group = 0
  let reading = 1
  if k ge 16
    let row = floor((k - 16) / 4)
    let group = k - 16 - 4 * row
    let reading = 0
  end
  if k ge 80
    let row = k - 80
    let group = 0
    let reading = 1
  end
  let i = 4 * k + 2
  let w_addr0[i] = change
  let w_addr1[i] = change
  let w_addr2[i] = change
  let w_addr3[i] = change
  let w_re[i] = change
  let w_we[i] = change
  let w_csel0[i] = change
  let w_csel1[i] = change
  let w_addr0[i + 2] = change + 100p
  let w_addr1[i + 2] = change + 100p
  let w_addr2[i + 2] = change + 100p
  let w_addr3[i + 2] = change + 100p
  let w_re[i + 2] = change + 100p
  let w_we[i + 2] = change + 100p
  let w_csel0[i + 2] = change + 100p
  let w_csel1[i + 2] = change + 100p
  let w_addr0[i + 3] = vddv * (row - 2 * floor(row / 2))
  let w_addr1[i + 3] = vddv * (floor(row / 2) - 2 * floor(row / 4))
  let w_addr2[i + 3] = vddv * (floor(row / 4) - 2 * floor(row / 8))
  let w_addr3[i + 3] = vddv * floor(row / 8)
  let w_re[i + 3] = vddv * reading
  let w_we[i + 3] = vddv * (1 - reading)
  let w_csel0[i + 3] = vddv * (group - 2 * floor(group / 2))
  let w_csel1[i + 3] = vddv * floor(group / 2)
  let w_addr0[i + 1] = w_addr0[i - 1]
  let w_addr1[i + 1] = w_addr1[i - 1]
  let w_addr2[i + 1] = w_addr2[i - 1]
  let w_addr3[i + 1] = w_addr3[i - 1]
  let w_re[i + 1] = w_re[i - 1]
  let w_we[i + 1] = w_we[i - 1]
  let w_csel0[i + 1] = w_csel0[i - 1]
  let w_csel1[i + 1] = w_csel1[i - 1]
  let k = k + 1
end
let i = 4 * cycles + 2
let change = t_clock + 20n * cycles - 8n
let w_addr0[i] = change
let w_addr1[i] = change
let w_addr2[i] = change
let w_addr3[i] = change
let w_re[i] = change
let w_we[i] = change
let w_csel0[i] = change
let w_csel1[i] = change
let w_addr0[i + 1] = w_addr0[i - 1]
let w_addr1[i + 1] = w_addr1[i - 1]
let w_addr2[i + 1] = w_addr2[i - 1]
let w_addr3[i + 1] = w_addr3[i - 1]
let w_re[i + 1] = w_re[i - 1]
let w_we[i + 1] = w_we[i - 1]
let w_csel0[i + 1] = w_csel0[i - 1]
let w_csel1[i + 1] = w_csel1[i - 1]
let w_addr0[i + 2] = change + 100p
let w_addr1[i + 2] = change + 100p
let w_addr2[i + 2] = change + 100p
let w_addr3[i + 2] = change + 100p
let w_re[i + 2] = change + 100p
let w_we[i + 2] = change + 100p
let w_csel0[i + 2] = change + 100p
let w_csel1[i + 2] = change + 100p
alter @vaddr0[pwl] = w_addr0
alter @vaddr1[pwl] = w_addr1
alter @vaddr2[pwl] = w_addr2
alter @vaddr3[pwl] = w_addr3
alter @vre[pwl] = w_re
alter @vwe[pwl] = w_we
alter @vcsel0[pwl] = w_csel0
alter @vcsel1[pwl] = w_csel1

* FIRST RAMP
let now = t_window - 10n
let t_stop = t_clock + 20n * cycles + 20n
stop when time > $&now
tran 1n $&t_stop 0 10n
let last = length(time) - 1
let rdy_window = v(rdy)[last] gt half
if rdy_window = 0
  echo "first ramp: RDY not reached by the window, a time-out"
end

* READ, WRITE THE COMPLEMENT, READ
* DIN is the one pin that depends on the run, so it is a DC level altered at a stop. A sample
* lands before the clock's falling edge, the next breakpoint.
let first_cell = 0 * vector(256)
let first_read = 0 * vector(256)
let second_cell = 0 * vector(256)
let second_read = 0 * vector(256)
let written = 0 * vector(256)
let k = 0
while k < cycles
  let rise = t_clock + 20n * k
  if k ge 16
    if k lt 80
      let now = rise - 8.05n
      delete all
      stop when time > $&now
      resume
      let row = floor((k - 16) / 4)
      let group = k - 16 - 4 * row
      let bit = 0
      while bit < 4
        set bs = "$&bit"
        let cell = 16 * row + 4 * group + bit
        let written[cell] = 1 - first_read[cell]
        let level = written[cell] * vddv
        alter vdin{$bs} dc = $&level
        let bit = bit + 1
      end
    end
  end
  let now = rise + 8.95n
  delete all
  stop when time > $&now
  resume
  let last = length(time) - 1
  if k = 0
    let rdy_first = v(rdy)[last] gt half
  end
  if k lt 16 or k ge 80
    let row = k
    if k ge 80
      let row = k - 80
    end
    set rs = "$&row"
    let c = 0
    while c < 16
      set cs = "$&c"
      let cell = 16 * row + c
      let bit_read = v(dout{$cs})[last] gt half
      let bit_cell = v(xm.xarr.xr{$rs}c{$cs}_q)[last] gt v(xm.vdda)[last] / 2
      if k lt 16
        let first_read[cell] = bit_read
        let first_cell[cell] = bit_cell
      else
        let second_read[cell] = bit_read
        let second_cell[cell] = bit_cell
      end
      let c = c + 1
    end
  end
  let k = k + 1
end
delete all
resume

* FIGURES
meas tran t_rdy_key when v(rdy)=$&half rise=1 td=$&t_key
let t_rdy_us = 1e6 * (t_rdy_key - t_key)
let t_reads_end = t_clock + 20n * 16
let misread = 256 * mean(first_read ne first_cell)
let readback = 256 * mean((second_read ne written) or (second_cell ne written))
let errors = misread + readback + 256 * (1 - rdy_first) + 256 * (1 - rdy_window)
let ones_pct = 100 * mean(first_cell)
echo "errors = $&errors"
echo "misread_bits = $&misread"
echo "readback_errors = $&readback"
echo "ones_pct = $&ones_pct"
echo "t_rdy_us = $&t_rdy_us"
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
linearize v(energy) v(xm.vdda) v(rdy) v(pd) v(xm.reg_on) v(xm.blclamp) v(xm.pre_n) v(xm.xsup.header_gate) v(xm.xsup.sense)
wrdata supply.txt v(energy) v(xm.vdda) v(rdy) v(pd) v(xm.reg_on) v(xm.blclamp) v(xm.pre_n) v(xm.xsup.header_gate) v(xm.xsup.sense)
quit
.endc
.end
