Read SNM of the critical row, wordline on, bitlines at VDD, array supply at the RDY level

* SUPPLIES
* The key is read as soon as RDY rises, with VDDA at 95 % of VDD under full-swing wordlines.
vdd vdd 0 {vdd}
vdda vdda 0 {0.95*vdd}
vsw sw 0 0

* CRITICAL ROW
* The row's 16 cells alone: in a DC butterfly the other rows sit with their wordlines off on
* bitlines held at VDD and carry no current, so they change nothing but the run time.
rwl wl vdd 100
xc0 bl0 blb0 wl vdda 0 bitcell
xc1 bl1 blb1 wl vdda 0 bitcell
xc2 bl2 blb2 wl vdda 0 bitcell
xc3 bl3 blb3 wl vdda 0 bitcell
xc4 bl4 blb4 wl vdda 0 bitcell
xc5 bl5 blb5 wl vdda 0 bitcell
xc6 bl6 blb6 wl vdda 0 bitcell
xc7 bl7 blb7 wl vdda 0 bitcell
xc8 bl8 blb8 wl vdda 0 bitcell
xc9 bl9 blb9 wl vdda 0 bitcell
xc10 bl10 blb10 wl vdda 0 bitcell
xc11 bl11 blb11 wl vdda 0 bitcell
xc12 bl12 blb12 wl vdda 0 bitcell
xc13 bl13 blb13 wl vdda 0 bitcell
xc14 bl14 blb14 wl vdda 0 bitcell
xc15 bl15 blb15 wl vdda 0 bitcell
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
* Each node is forced in turn from the sweep source; the other side stays free.
rq0 xc0.q sw 1e-3
rqb0 xc0.qb sw 1e15
rq1 xc1.q sw 1e-3
rqb1 xc1.qb sw 1e15
rq2 xc2.q sw 1e-3
rqb2 xc2.qb sw 1e15
rq3 xc3.q sw 1e-3
rqb3 xc3.qb sw 1e15
rq4 xc4.q sw 1e-3
rqb4 xc4.qb sw 1e15
rq5 xc5.q sw 1e-3
rqb5 xc5.qb sw 1e15
rq6 xc6.q sw 1e-3
rqb6 xc6.qb sw 1e15
rq7 xc7.q sw 1e-3
rqb7 xc7.qb sw 1e15
rq8 xc8.q sw 1e-3
rqb8 xc8.qb sw 1e15
rq9 xc9.q sw 1e-3
rqb9 xc9.qb sw 1e15
rq10 xc10.q sw 1e-3
rqb10 xc10.qb sw 1e15
rq11 xc11.q sw 1e-3
rqb11 xc11.qb sw 1e15
rq12 xc12.q sw 1e-3
rqb12 xc12.qb sw 1e15
rq13 xc13.q sw 1e-3
rqb13 xc13.qb sw 1e15
rq14 xc14.q sw 1e-3
rqb14 xc14.qb sw 1e15
rq15 xc15.q sw 1e-3
rqb15 xc15.qb sw 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsw 0 2.0 0.005
wrdata snm_q.txt v(xc0.qb) v(xc1.qb) v(xc2.qb) v(xc3.qb) v(xc4.qb) v(xc5.qb) v(xc6.qb) v(xc7.qb) v(xc8.qb) v(xc9.qb) v(xc10.qb) v(xc11.qb) v(xc12.qb) v(xc13.qb) v(xc14.qb) v(xc15.qb)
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
wrdata snm_qb.txt v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
quit
.endc
.end
