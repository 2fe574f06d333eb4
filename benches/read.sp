Vetsel read access: rows 15 and 14 written complementary, read 15, 14, 15

.include macro_fixture.inc
.include ../cells/vetsel_macro.spice


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk rdy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* POWER-UP
let now = 200n
stop when time > $&now
tran 10p 40u 0 5n
let vddv = v(vdd)[length(time) - 1]
alter vclr dc = $&vddv
let now = now + 1.2u
delete all
stop when time > $&now
resume
let t_ramp = now
alter vpd dc = 0
let now = now + 100n
delete all
stop when time > $&now
resume
alter vclr dc = 0
let waiting = 1
while waiting
  let now = now + 500n
  delete all
  stop when time > $&now
  resume
  if v(rdy)[length(time) - 1] > vddv / 2
    let waiting = 0
  end
  if now - t_ramp > 20u
    let waiting = 0
  end
end

* CYCLES
* Rows 15 and 14 get complementary patterns (1 in even columns of row 15), then are read 15, 14, 15,
* so the second and third reads move every output both ways.
let cycles = 11
let kind = 0 * vector(11)
let row = 0 * vector(11)
let group = 0 * vector(11)
let n = 0
while n < 8
  let kind[n] = 1
  let row[n] = 15 - floor(n / 4)
  let group[n] = n - 4 * floor(n / 4)
  let n = n + 1
end
let row[8] = 15
let row[9] = 14
let row[10] = 15
let n = 0
while n < cycles
  let r = row[n]
  let lv = (r - 2 * floor(r / 2)) * vddv
  alter vaddr0 dc = $&lv
  let lv = (floor(r / 2) - 2 * floor(r / 4)) * vddv
  alter vaddr1 dc = $&lv
  let lv = (floor(r / 4) - 2 * floor(r / 8)) * vddv
  alter vaddr2 dc = $&lv
  let lv = (floor(r / 8) - 2 * floor(r / 16)) * vddv
  alter vaddr3 dc = $&lv
  if kind[n] = 1
    alter vre dc = 0
    alter vwe dc = $&vddv
    let g = group[n]
    let lv = (g - 2 * floor(g / 2)) * vddv
    alter vcsel0 dc = $&lv
    let lv = floor(g / 2) * vddv
    alter vcsel1 dc = $&lv
    let even = (r - 14) * vddv
    let odd = vddv - even
    alter vdin0 dc = $&even
    alter vdin1 dc = $&odd
    alter vdin2 dc = $&even
    alter vdin3 dc = $&odd
  else
    alter vre dc = $&vddv
    alter vwe dc = 0
  end
  let now = now + 10n
  delete all
  stop when time > $&now
  resume
  if n = 9
    echo "read edge $&now"
  end
  if n = 10
    echo "read edge $&now"
  end
  alter vclk dc = $&vddv
  let now = now + 10n
  delete all
  stop when time > $&now
  resume
  alter vclk dc = 0
  let n = n + 1
end
alter vre dc = 0
let now = now + 10n
delete all
stop when time > $&now
resume
wrdata access.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
