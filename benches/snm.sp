Read SNM of the critical row, wordline on, bitlines at VDD, array supply at the RDY level

* SUPPLIES
* The key is read as soon as RDY rises, with VDDA at 95 % of VDD under full-swing wordlines.
vdd vdd 0 {vdd}
vdda vdda 0 {0.95*vdd}
vsw sw 0 0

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

* LOOP BREAK
* Each node of row 15 is forced in turn from the sweep source; the other side stays free.
rq0 xarr.xr15c0.q sw 1e-3
rqb0 xarr.xr15c0.qb sw 1e15
rq1 xarr.xr15c1.q sw 1e-3
rqb1 xarr.xr15c1.qb sw 1e15
rq2 xarr.xr15c2.q sw 1e-3
rqb2 xarr.xr15c2.qb sw 1e15
rq3 xarr.xr15c3.q sw 1e-3
rqb3 xarr.xr15c3.qb sw 1e15
rq4 xarr.xr15c4.q sw 1e-3
rqb4 xarr.xr15c4.qb sw 1e15
rq5 xarr.xr15c5.q sw 1e-3
rqb5 xarr.xr15c5.qb sw 1e15
rq6 xarr.xr15c6.q sw 1e-3
rqb6 xarr.xr15c6.qb sw 1e15
rq7 xarr.xr15c7.q sw 1e-3
rqb7 xarr.xr15c7.qb sw 1e15
rq8 xarr.xr15c8.q sw 1e-3
rqb8 xarr.xr15c8.qb sw 1e15
rq9 xarr.xr15c9.q sw 1e-3
rqb9 xarr.xr15c9.qb sw 1e15
rq10 xarr.xr15c10.q sw 1e-3
rqb10 xarr.xr15c10.qb sw 1e15
rq11 xarr.xr15c11.q sw 1e-3
rqb11 xarr.xr15c11.qb sw 1e15
rq12 xarr.xr15c12.q sw 1e-3
rqb12 xarr.xr15c12.qb sw 1e15
rq13 xarr.xr15c13.q sw 1e-3
rqb13 xarr.xr15c13.qb sw 1e15
rq14 xarr.xr15c14.q sw 1e-3
rqb14 xarr.xr15c14.qb sw 1e15
rq15 xarr.xr15c15.q sw 1e-3
rqb15 xarr.xr15c15.qb sw 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsw 0 2.0 0.005
wrdata snm_q.txt v(xarr.xr15c0.qb) v(xarr.xr15c1.qb) v(xarr.xr15c2.qb) v(xarr.xr15c3.qb) v(xarr.xr15c4.qb) v(xarr.xr15c5.qb) v(xarr.xr15c6.qb) v(xarr.xr15c7.qb) v(xarr.xr15c8.qb) v(xarr.xr15c9.qb) v(xarr.xr15c10.qb) v(xarr.xr15c11.qb) v(xarr.xr15c12.qb) v(xarr.xr15c13.qb) v(xarr.xr15c14.qb) v(xarr.xr15c15.qb)
alter rq0 1e15
alter rqb0 1e-3
alter rq1 1e15
alter rqb1 1e-3
alter rq2 1e15
alter rqb2 1e-3
alter rq3 1e15
alter rqb3 1e-3
alter rq4 1e15
alter rqb4 1e-3
alter rq5 1e15
alter rqb5 1e-3
alter rq6 1e15
alter rqb6 1e-3
alter rq7 1e15
alter rqb7 1e-3
alter rq8 1e15
alter rqb8 1e-3
alter rq9 1e15
alter rqb9 1e-3
alter rq10 1e15
alter rqb10 1e-3
alter rq11 1e15
alter rqb11 1e-3
alter rq12 1e15
alter rqb12 1e-3
alter rq13 1e15
alter rqb13 1e-3
alter rq14 1e15
alter rqb14 1e-3
alter rq15 1e15
alter rqb15 1e-3
dc vsw 0 2.0 0.005
wrdata snm_qb.txt v(xarr.xr15c0.q) v(xarr.xr15c1.q) v(xarr.xr15c2.q) v(xarr.xr15c3.q) v(xarr.xr15c4.q) v(xarr.xr15c5.q) v(xarr.xr15c6.q) v(xarr.xr15c7.q) v(xarr.xr15c8.q) v(xarr.xr15c9.q) v(xarr.xr15c10.q) v(xarr.xr15c11.q) v(xarr.xr15c12.q) v(xarr.xr15c13.q) v(xarr.xr15c14.q) v(xarr.xr15c15.q)
quit
.endc
.end
