Vetsel macro: entry from an active array, clear, key ramp, 16 reads, complement written to rows 0 and 15, 2 reads

.include macro_fixture.inc
.include macro_active.inc

* CLOCK
* Gated low until the key read's accesses, then 50 MHz. The first rising edge comes 17 us after PD
* falls, after RDY at every corner; the first access checks RDY.
.param t_clock = 19u
vclk clk_s 0 pulse(0 {vdd} {t_clock} 100p 100p 9.9n 20n)

* ENERGY
* VDD, VREF and IBIAS pin power integrated on 1 pF, so v(energy) reads in pJ
benergy 0 energy i = -v(vdd) * i(vdd) - v(vref) * i(vvref) + v(ibias) * i(vibm)
cenergy energy 0 1p
renergy energy 0 1e15
.ic v(energy)=0

* LEAST VDDA AFTER PD FALLS
* Follows VDDA until armed as PD falls, then only downwards, so a dip between two points of the
* 1 ns table is still caught. The 2 ps time constant is far shorter than any wordline edge.
varm arm 0 pwl(0 0 1 0)
bvdda_min 0 vdda_min i = 0.5 * ((1 - v(arm)) * (v(xm.vdda) - v(vdda_min)) + v(arm) * min(v(xm.vdda) - v(vdda_min), 0))
cvdda_min vdda_min 0 1p
.ic v(vdda_min)={vdd}

* EARLY RDY
* RDY's upward swing while VDDA is under 90 % of VDD, in units of VDD, over the whole run. It backs
* the count of early rises, which is taken on the 1 ns table and could miss a shorter glitch. A
* fall of RDY never adds to it.
bearly 0 early i = 1p * max(ddt(v(rdy)), 0) / {vdd} * u({0.9 * vdd} - v(xm.vdda))
cearly early 0 1p
rearly early 0 1e15
.ic v(early)=0

* STEP MARKS
* a source of corners only, whose breakpoints bound the step where the bench asks
vfine fine 0 pwl(0 0 1 0)
rfine fine 0 1meg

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
save rdy pd clr xm.vdda xm.reg_on xm.blclamp xm.pre_n xm.xsup.header_gate xm.xsup.sense energy vdda_min early
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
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
let t_pd = t_key - 1.7u
let t_clr = t_pd + 0.5u

* MODE PINS
* The datasheet's order from an active array: PD rises, CLR follows 0.5 us later, the clear lasts
* 1.2 us, PD falls and CLR falls 100 ns after it.
let wave = vector(12)
let wave[0] = 0
let wave[1] = 0
let wave[2] = t_pd
let wave[3] = 0
let wave[4] = t_pd + 100p
let wave[5] = vddv
let wave[6] = t_key
let wave[7] = vddv
let wave[8] = t_key + 100p
let wave[9] = 0
let wave[10] = t_clock
let wave[11] = 0
alter @vpd[pwl] = wave
* PD's DC level agrees with its first PWL level
alter vpd dc = 0
let wave = vector(12)
let wave[0] = 0
let wave[1] = 0
let wave[2] = t_clr
let wave[3] = 0
let wave[4] = t_clr + 100p
let wave[5] = vddv
let wave[6] = t_key + 100n
let wave[7] = vddv
let wave[8] = t_key + 100n + 100p
let wave[9] = 0
let wave[10] = t_clock
let wave[11] = 0
alter @vclr[pwl] = wave

* STEPS AT PD FALLING
* Breakpoints every 1 ns for 0.5 us after PD falls keep the step under 1 ns. In one step of 2.2 ns
* across the release of the VDDA clamp the solver took the ready latch to mid-rail with its set
* input low, and RDY stood at 1.93 V for 4 ns (tt models, 0 C, 1.98 V). With breakpoints every
* 1 ns or 0.1 ns there, RDY stayed below 1 mV.
let fine_step = 1n
let fine_count = 500
let marks = 0 * vector(2 * fine_count + 2)
let m = 1
while m le fine_count
  let marks[2 * m] = t_key + (m - 1) * fine_step
  let m = m + 1
end
alter @vfine[pwl] = marks

* TRACKER ARMED AS PD FALLS
let wave = vector(6)
let wave[0] = 0
let wave[1] = 0
let wave[2] = t_key
let wave[3] = 0
let wave[4] = t_key + 1n
let wave[5] = 1
alter @varm[pwl] = wave

* ACCESS PINS
* 26 cycles: read rows 0 to 15, write the four groups of rows 0 and 15, read rows 0 and 15. Each pin
* changes 8 ns before its rising edge and returns low after the last cycle.
let cycles = 26
let cycle_row = vector(cycles)
let cycle_group = 0 * vector(cycles)
let cycle_read = 0 * vector(cycles) + 1
let k = 16
while k < 24
  let cycle_row[k] = 15 * floor((k - 16) / 4)
  let cycle_group[k] = k - 16 - 4 * floor((k - 16) / 4)
  let cycle_read[k] = 0
  let k = k + 1
end
let cycle_row[24] = 0
let cycle_row[25] = 15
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
  let row = cycle_row[k]
  let group = cycle_group[k]
  let reading = cycle_read[k]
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

* ENTRY, CLEAR, KEY RAMP, ACCESSES
* DIN is the one pin that depends on the run, so it is a DC level altered at a stop just ahead of
* the other pins' change, which is a breakpoint. A sample lands before the clock's falling edge,
* the next breakpoint.
let first_cell = 0 * vector(256)
let first_read = 0 * vector(256)
let second_cell = 0 * vector(256)
let second_read = 0 * vector(256)
let written = 0 * vector(256)
let t_stop = t_clock + 20n * cycles + 20n
let now = t_pd - 10n
stop when time > $&now
tran 1n $&t_stop 0 10n uic
let last = length(time) - 1
let active_start = (v(rdy)[last] gt half) and (v(xm.vdda)[last] gt 0.95 * vddv)
let k = 0
while k < cycles
  let rise = t_clock + 20n * k
  if cycle_read[k] = 0
    let now = rise - 8.05n
    delete all
    stop when time > $&now
    resume
    let row = cycle_row[k]
    let group = cycle_group[k]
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
  let now = rise + 8.95n
  delete all
  stop when time > $&now
  resume
  let last = length(time) - 1
  if k = 0
    let rdy_first = v(rdy)[last] gt half
  end
  if cycle_read[k] = 1
    let row = cycle_row[k]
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
if active_start = 0
  echo "active start: RDY low or VDDA under 95 % of VDD before PD rose"
end
if rdy_first = 0
  echo "first access: RDY low"
end
let misread = 256 * mean(first_read ne first_cell)
let rewritten = 0 * vector(256)
let c = 0
while c < 16
  let rewritten[c] = 1
  let rewritten[240 + c] = 1
  let c = c + 1
end
let readback = 256 * mean(rewritten and ((second_read ne written) or (second_cell ne written)))
let errors = misread + readback + 256 * (1 - rdy_first) + 256 * (1 - active_start)
let ones_pct = 100 * mean(first_cell)
let t_reads_end = t_clock + 20n * 16
echo "errors = $&errors"
echo "misread_bits = $&misread"
echo "readback_errors = $&readback"
echo "ones_pct = $&ones_pct"
echo "window marks $&t_pd $&t_key $&t_clock $&t_reads_end"
let r = 0
while r < 16
  let row_cell = 0
  let weight = 1
  let c = 0
  while c < 16
    let row_cell = row_cell + first_cell[16 * r + c] * weight
    let weight = 2 * weight
    let c = c + 1
  end
  echo "power-up row $&r bits $&row_cell"
  let r = r + 1
end
foreach r 0 15
  let row_written = 0
  let row_read = 0
  let weight = 1
  let c = 0
  while c < 16
    let row_written = row_written + written[16 * $r + c] * weight
    let row_read = row_read + second_read[16 * $r + c] * weight
    let weight = 2 * weight
    let c = c + 1
  end
  echo "read-back row $r wrote $&row_written read $&row_read"
end
linearize v(energy) v(xm.vdda) v(rdy) v(pd) v(xm.reg_on) v(xm.blclamp) v(xm.pre_n) v(xm.xsup.header_gate) v(xm.xsup.sense) v(vdda_min) v(early)
wrdata supply.txt v(energy) v(xm.vdda) v(rdy) v(pd) v(xm.reg_on) v(xm.blclamp) v(xm.pre_n) v(xm.xsup.header_gate) v(xm.xsup.sense) v(vdda_min) v(early)
quit
.endc
.end
