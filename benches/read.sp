Vetsel read access: rows 15 and 14 written complementary, read 15, 14, 15

.include macro_fixture.inc

* CLOCK
* gated low through the power-up, then 50 MHz from 14 us after PD falls
vclk clk_s 0 pulse(0 {vdd} 15.4u 100p 100p 9.9n 20n)
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy vetsel_macro
.include ../cells/vetsel_macro.spice


.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save vdd clk rdy xm.sae xm.bl0 xm.blb0 xm.bl1 xm.blb1 xm.bl2 xm.blb2 xm.bl3 xm.blb3 xm.bl4 xm.blb4 xm.bl5 xm.blb5 xm.bl6 xm.blb6 xm.bl7 xm.blb7 xm.bl8 xm.blb8 xm.bl9 xm.blb9 xm.bl10 xm.blb10 xm.bl11 xm.blb11 xm.bl12 xm.blb12 xm.bl13 xm.blb13 xm.bl14 xm.blb14 xm.bl15 xm.blb15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
let vddv = @vdd[dc]
let clock_spec = @vclk[pulse]
let t_clock = clock_spec[2]

* POWER-UP
* CLR rises at 0.2 us, PD falls at 1.4 us and CLR at 1.5 us.
let wave = vector(10) * 0
let wave[2] = 200n
let wave[4] = 200n + 100p
let wave[5] = vddv
let wave[6] = 1.5u
let wave[7] = vddv
let wave[8] = 1.5u + 100p
alter @vclr[pwl] = wave
let wave = vector(6) * 0
let wave[1] = vddv
let wave[2] = 1.4u
let wave[3] = vddv
let wave[4] = 1.4u + 100p
alter @vpd[pwl] = wave

* CYCLES
* Rows 15 and 14 get complementary patterns (1 in even columns of row 15), then are read 15, 14, 15,
* so the second and third reads move every output both ways. Inputs change 8 ns before each
* rising edge, in the clock-low phase, as PWL corners, so every edge is a breakpoint.
let cycles = 11
foreach pin re we csel0 csel1 din0 din1 din2 din3 addr0 addr1 addr2 addr3
  let level_{$pin} = vector(cycles) * 0
end
let cycle = 0
while cycle < cycles
  if cycle lt 8
    let r = 15 - floor(cycle / 4)
    let g = cycle - 4 * floor(cycle / 4)
    let level_we[cycle] = vddv
    let level_csel0[cycle] = (g - 2 * floor(g / 2)) * vddv
    let level_csel1[cycle] = floor(g / 2) * vddv
    let even = (r - 14) * vddv
    let level_din0[cycle] = even
    let level_din1[cycle] = vddv - even
    let level_din2[cycle] = even
    let level_din3[cycle] = vddv - even
  else
    let r = 15 - (cycle eq 9)
    let level_re[cycle] = vddv
    let level_csel0[cycle] = level_csel0[cycle - 1]
    let level_csel1[cycle] = level_csel1[cycle - 1]
    let level_din0[cycle] = level_din0[cycle - 1]
    let level_din1[cycle] = level_din1[cycle - 1]
    let level_din2[cycle] = level_din2[cycle - 1]
    let level_din3[cycle] = level_din3[cycle - 1]
  end
  let level_addr0[cycle] = (r - 2 * floor(r / 2)) * vddv
  let level_addr1[cycle] = (floor(r / 2) - 2 * floor(r / 4)) * vddv
  let level_addr2[cycle] = (floor(r / 4) - 2 * floor(r / 8)) * vddv
  let level_addr3[cycle] = floor(r / 8) * vddv
  let cycle = cycle + 1
end
foreach pin re we csel0 csel1 din0 din1 din2 din3 addr0 addr1 addr2 addr3
  let wave = vector(4 * cycles + 2) * 0
  let cycle = 0
  while cycle < cycles
    let change = t_clock + 20n * cycle - 8n
    let wave[4 * cycle + 2] = change
    let wave[4 * cycle + 4] = change + 100p
    let wave[4 * cycle + 5] = level_{$pin}[cycle]
    if cycle gt 0
      let wave[4 * cycle + 3] = level_{$pin}[cycle - 1]
    end
    let cycle = cycle + 1
  end
  alter @v{$pin}[pwl] = wave
end

* RUN
* The run stops as the first cycle's inputs change, to check RDY there.
let now = t_clock - 8n
let t_stop = t_clock + 20n * cycles
stop when time > $&now
tran 10p $&t_stop 0 50n
let last = length(time) - 1
let rdy_first = v(rdy)[last] gt vddv / 2
delete all
resume
let t_second = t_clock + 20n * 9 - 1n
let t_third = t_clock + 20n * 10 - 1n
echo "read edge $&t_second"
echo "read edge $&t_third"
echo "rdy_first = $&rdy_first"
wrdata access.txt v(clk) v(xm.sae) v(xm.bl0) v(xm.blb0) v(xm.bl1) v(xm.blb1) v(xm.bl2) v(xm.blb2) v(xm.bl3) v(xm.blb3) v(xm.bl4) v(xm.blb4) v(xm.bl5) v(xm.blb5) v(xm.bl6) v(xm.blb6) v(xm.bl7) v(xm.blb7) v(xm.bl8) v(xm.blb8) v(xm.bl9) v(xm.blb9) v(xm.bl10) v(xm.blb10) v(xm.bl11) v(xm.blb11) v(xm.bl12) v(xm.blb12) v(xm.bl13) v(xm.blb13) v(xm.bl14) v(xm.blb14) v(xm.bl15) v(xm.blb15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
