Read SNM of the critical row of the drawn array, from the butterfly in rotated axes

* SUPPLIES
* The key is read as soon as RDY rises, with VDDA at 95 % of VDD under full-swing wordlines.
vdd vdd 0 {vdd}
vdda vdda 0 {0.95*vdd}
vdiagonal diagonal 0 0

* ARRAY
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdda 0 array
rwl0 wl0 0 100
rwl1 wl1 0 100
rwl2 wl2 0 100
rwl3 wl3 0 100
rwl4 wl4 0 100
rwl5 wl5 0 100
rwl6 wl6 0 100
rwl7 wl7 0 100
rwl8 wl8 0 100
rwl9 wl9 0 100
rwl10 wl10 0 100
rwl11 wl11 0 100
rwl12 wl12 0 100
rwl13 wl13 0 100
rwl14 wl14 0 100
rwl15 wl15 vdd 100
rbl0 bl0 vdd 100
rblb0 blb0 vdd 100
rbl1 bl1 vdd 100
rblb1 blb1 vdd 100
rbl2 bl2 vdd 100
rblb2 blb2 vdd 100
rbl3 bl3 vdd 100
rblb3 blb3 vdd 100
rbl4 bl4 vdd 100
rblb4 blb4 vdd 100
rbl5 bl5 vdd 100
rblb5 blb5 vdd 100
rbl6 bl6 vdd 100
rblb6 blb6 vdd 100
rbl7 bl7 vdd 100
rblb7 blb7 vdd 100
rbl8 bl8 vdd 100
rblb8 blb8 vdd 100
rbl9 bl9 vdd 100
rblb9 blb9 vdd 100
rbl10 bl10 vdd 100
rblb10 blb10 vdd 100
rbl11 bl11 vdd 100
rblb11 blb11 vdd 100
rbl12 bl12 vdd 100
rblb12 blb12 vdd 100
rbl13 bl13 vdd 100
rblb13 blb13 vdd 100
rbl14 bl14 vdd 100
rblb14 blb14 vdd 100
rbl15 bl15 vdd 100
rblb15 blb15 vdd 100

* SOLVER
* The extracted coupling capacitors fill the matrix even at DC, and KLU sweeps it about twice as
* fast. KLU stalls in gmin stepping when the forcing resistors span 1e-3 to 1e15 ohm, so they
* span 1 to 1e12 ohm, which moves a forced node by well under a millivolt.
.options klu

* LOOP BREAK
* One node of each cell of row 15 is forced at a time, to the other node plus the diagonal
* sweep, so both halves of the butterfly come out on the same rotated abscissa and the
* largest square is half the diagonal gap (Seevinck's construction).
eq0 forceq0 diagonal xarr.xr15c0.qb 0 1
eqb0 forceqb0 0 xarr.xr15c0.q diagonal 1
rq0 xarr.xr15c0.q forceq0 1
rqb0 xarr.xr15c0.qb forceqb0 1e12
eq1 forceq1 diagonal xarr.xr15c1.qb 0 1
eqb1 forceqb1 0 xarr.xr15c1.q diagonal 1
rq1 xarr.xr15c1.q forceq1 1
rqb1 xarr.xr15c1.qb forceqb1 1e12
eq2 forceq2 diagonal xarr.xr15c2.qb 0 1
eqb2 forceqb2 0 xarr.xr15c2.q diagonal 1
rq2 xarr.xr15c2.q forceq2 1
rqb2 xarr.xr15c2.qb forceqb2 1e12
eq3 forceq3 diagonal xarr.xr15c3.qb 0 1
eqb3 forceqb3 0 xarr.xr15c3.q diagonal 1
rq3 xarr.xr15c3.q forceq3 1
rqb3 xarr.xr15c3.qb forceqb3 1e12
eq4 forceq4 diagonal xarr.xr15c4.qb 0 1
eqb4 forceqb4 0 xarr.xr15c4.q diagonal 1
rq4 xarr.xr15c4.q forceq4 1
rqb4 xarr.xr15c4.qb forceqb4 1e12
eq5 forceq5 diagonal xarr.xr15c5.qb 0 1
eqb5 forceqb5 0 xarr.xr15c5.q diagonal 1
rq5 xarr.xr15c5.q forceq5 1
rqb5 xarr.xr15c5.qb forceqb5 1e12
eq6 forceq6 diagonal xarr.xr15c6.qb 0 1
eqb6 forceqb6 0 xarr.xr15c6.q diagonal 1
rq6 xarr.xr15c6.q forceq6 1
rqb6 xarr.xr15c6.qb forceqb6 1e12
eq7 forceq7 diagonal xarr.xr15c7.qb 0 1
eqb7 forceqb7 0 xarr.xr15c7.q diagonal 1
rq7 xarr.xr15c7.q forceq7 1
rqb7 xarr.xr15c7.qb forceqb7 1e12
eq8 forceq8 diagonal xarr.xr15c8.qb 0 1
eqb8 forceqb8 0 xarr.xr15c8.q diagonal 1
rq8 xarr.xr15c8.q forceq8 1
rqb8 xarr.xr15c8.qb forceqb8 1e12
eq9 forceq9 diagonal xarr.xr15c9.qb 0 1
eqb9 forceqb9 0 xarr.xr15c9.q diagonal 1
rq9 xarr.xr15c9.q forceq9 1
rqb9 xarr.xr15c9.qb forceqb9 1e12
eq10 forceq10 diagonal xarr.xr15c10.qb 0 1
eqb10 forceqb10 0 xarr.xr15c10.q diagonal 1
rq10 xarr.xr15c10.q forceq10 1
rqb10 xarr.xr15c10.qb forceqb10 1e12
eq11 forceq11 diagonal xarr.xr15c11.qb 0 1
eqb11 forceqb11 0 xarr.xr15c11.q diagonal 1
rq11 xarr.xr15c11.q forceq11 1
rqb11 xarr.xr15c11.qb forceqb11 1e12
eq12 forceq12 diagonal xarr.xr15c12.qb 0 1
eqb12 forceqb12 0 xarr.xr15c12.q diagonal 1
rq12 xarr.xr15c12.q forceq12 1
rqb12 xarr.xr15c12.qb forceqb12 1e12
eq13 forceq13 diagonal xarr.xr15c13.qb 0 1
eqb13 forceqb13 0 xarr.xr15c13.q diagonal 1
rq13 xarr.xr15c13.q forceq13 1
rqb13 xarr.xr15c13.qb forceqb13 1e12
eq14 forceq14 diagonal xarr.xr15c14.qb 0 1
eqb14 forceqb14 0 xarr.xr15c14.q diagonal 1
rq14 xarr.xr15c14.q forceq14 1
rqb14 xarr.xr15c14.qb forceqb14 1e12
eq15 forceq15 diagonal xarr.xr15c15.qb 0 1
eqb15 forceqb15 0 xarr.xr15c15.q diagonal 1
rq15 xarr.xr15c15.q forceq15 1
rqb15 xarr.xr15c15.qb forceqb15 1e12

.control
set num_threads=1
op
let top = v(vdda)
let bottom = -v(vdda)
set high = "$&top"
set low = "$&bottom"

* CURVE WITH Q FORCED
dc vdiagonal $low $high 0.01
let forward0 = v(xarr.xr15c0.q) + v(xarr.xr15c0.qb)
let forward1 = v(xarr.xr15c1.q) + v(xarr.xr15c1.qb)
let forward2 = v(xarr.xr15c2.q) + v(xarr.xr15c2.qb)
let forward3 = v(xarr.xr15c3.q) + v(xarr.xr15c3.qb)
let forward4 = v(xarr.xr15c4.q) + v(xarr.xr15c4.qb)
let forward5 = v(xarr.xr15c5.q) + v(xarr.xr15c5.qb)
let forward6 = v(xarr.xr15c6.q) + v(xarr.xr15c6.qb)
let forward7 = v(xarr.xr15c7.q) + v(xarr.xr15c7.qb)
let forward8 = v(xarr.xr15c8.q) + v(xarr.xr15c8.qb)
let forward9 = v(xarr.xr15c9.q) + v(xarr.xr15c9.qb)
let forward10 = v(xarr.xr15c10.q) + v(xarr.xr15c10.qb)
let forward11 = v(xarr.xr15c11.q) + v(xarr.xr15c11.qb)
let forward12 = v(xarr.xr15c12.q) + v(xarr.xr15c12.qb)
let forward13 = v(xarr.xr15c13.q) + v(xarr.xr15c13.qb)
let forward14 = v(xarr.xr15c14.q) + v(xarr.xr15c14.qb)
let forward15 = v(xarr.xr15c15.q) + v(xarr.xr15c15.qb)

* CURVE WITH QB FORCED
alter rq0 1e12
alter rqb0 1
alter rq1 1e12
alter rqb1 1
alter rq2 1e12
alter rqb2 1
alter rq3 1e12
alter rqb3 1
alter rq4 1e12
alter rqb4 1
alter rq5 1e12
alter rqb5 1
alter rq6 1e12
alter rqb6 1
alter rq7 1e12
alter rqb7 1
alter rq8 1e12
alter rqb8 1
alter rq9 1e12
alter rqb9 1
alter rq10 1e12
alter rqb10 1
alter rq11 1e12
alter rqb11 1
alter rq12 1e12
alter rqb12 1
alter rq13 1e12
alter rqb13 1
alter rq14 1e12
alter rqb14 1
alter rq15 1e12
alter rqb15 1
dc vdiagonal $low $high 0.01

* LOBES
* Both sums are taken at the same diagonal voltage, so their difference over 2 is the square's side.
let worst = $high
let total = 0
let gap = (dc1.forward0 - v(xarr.xr15c0.q) - v(xarr.xr15c0.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward1 - v(xarr.xr15c1.q) - v(xarr.xr15c1.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward2 - v(xarr.xr15c2.q) - v(xarr.xr15c2.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward3 - v(xarr.xr15c3.q) - v(xarr.xr15c3.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward4 - v(xarr.xr15c4.q) - v(xarr.xr15c4.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward5 - v(xarr.xr15c5.q) - v(xarr.xr15c5.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward6 - v(xarr.xr15c6.q) - v(xarr.xr15c6.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward7 - v(xarr.xr15c7.q) - v(xarr.xr15c7.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward8 - v(xarr.xr15c8.q) - v(xarr.xr15c8.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward9 - v(xarr.xr15c9.q) - v(xarr.xr15c9.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward10 - v(xarr.xr15c10.q) - v(xarr.xr15c10.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward11 - v(xarr.xr15c11.q) - v(xarr.xr15c11.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward12 - v(xarr.xr15c12.q) - v(xarr.xr15c12.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward13 - v(xarr.xr15c13.q) - v(xarr.xr15c13.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward14 - v(xarr.xr15c14.q) - v(xarr.xr15c14.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let gap = (dc1.forward15 - v(xarr.xr15c15.q) - v(xarr.xr15c15.qb)) / 2
let upper = vecmax(gap)
let lower = vecmax(-gap)
let margin = (upper + lower - abs(upper - lower)) / 2
let total = total + margin
let worst = (worst + margin - abs(worst - margin)) / 2
let read_snm_mv = 1000 * worst
let read_snm_mean_mv = 1000 * total / 16
echo "read_snm_mv = $&read_snm_mv"
echo "read_snm_mean_mv = $&read_snm_mean_mv"
quit
.endc
.end
