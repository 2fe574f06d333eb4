drv dc test
.include macro_fixture.inc
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy drv_macro
.include drv_macro.inc
vlevel level 0 dc 0.2
rlevel xm.vdda level 1e15
vsw sw 0 dc 0
rwl15 xm.wl15 0 1e15
rq0 xm.xarr.xr15c0.q sw 1e15
rqb0 xm.xarr.xr15c0.qb sw 1e15
rbl0 xm.bl0 0 1e15
rblb0 xm.blb0 0 1e15
rq1 xm.xarr.xr15c1.q sw 1e15
rqb1 xm.xarr.xr15c1.qb sw 1e15
rbl1 xm.bl1 0 1e15
rblb1 xm.blb1 0 1e15
rq2 xm.xarr.xr15c2.q sw 1e15
rqb2 xm.xarr.xr15c2.qb sw 1e15
rbl2 xm.bl2 0 1e15
rblb2 xm.blb2 0 1e15
rq3 xm.xarr.xr15c3.q sw 1e15
rqb3 xm.xarr.xr15c3.qb sw 1e15
rbl3 xm.bl3 0 1e15
rblb3 xm.blb3 0 1e15
rq4 xm.xarr.xr15c4.q sw 1e15
rqb4 xm.xarr.xr15c4.qb sw 1e15
rbl4 xm.bl4 0 1e15
rblb4 xm.blb4 0 1e15
rq5 xm.xarr.xr15c5.q sw 1e15
rqb5 xm.xarr.xr15c5.qb sw 1e15
rbl5 xm.bl5 0 1e15
rblb5 xm.blb5 0 1e15
rq6 xm.xarr.xr15c6.q sw 1e15
rqb6 xm.xarr.xr15c6.qb sw 1e15
rbl6 xm.bl6 0 1e15
rblb6 xm.blb6 0 1e15
rq7 xm.xarr.xr15c7.q sw 1e15
rqb7 xm.xarr.xr15c7.qb sw 1e15
rbl7 xm.bl7 0 1e15
rblb7 xm.blb7 0 1e15
rq8 xm.xarr.xr15c8.q sw 1e15
rqb8 xm.xarr.xr15c8.qb sw 1e15
rbl8 xm.bl8 0 1e15
rblb8 xm.blb8 0 1e15
rq9 xm.xarr.xr15c9.q sw 1e15
rqb9 xm.xarr.xr15c9.qb sw 1e15
rbl9 xm.bl9 0 1e15
rblb9 xm.blb9 0 1e15
rq10 xm.xarr.xr15c10.q sw 1e15
rqb10 xm.xarr.xr15c10.qb sw 1e15
rbl10 xm.bl10 0 1e15
rblb10 xm.blb10 0 1e15
rq11 xm.xarr.xr15c11.q sw 1e15
rqb11 xm.xarr.xr15c11.qb sw 1e15
rbl11 xm.bl11 0 1e15
rblb11 xm.blb11 0 1e15
rq12 xm.xarr.xr15c12.q sw 1e15
rqb12 xm.xarr.xr15c12.qb sw 1e15
rbl12 xm.bl12 0 1e15
rblb12 xm.blb12 0 1e15
rq13 xm.xarr.xr15c13.q sw 1e15
rqb13 xm.xarr.xr15c13.qb sw 1e15
rbl13 xm.bl13 0 1e15
rblb13 xm.blb13 0 1e15
rq14 xm.xarr.xr15c14.q sw 1e15
rqb14 xm.xarr.xr15c14.qb sw 1e15
rbl14 xm.bl14 0 1e15
rblb14 xm.blb14 0 1e15
rq15 xm.xarr.xr15c15.q sw 1e15
rqb15 xm.xarr.xr15c15.qb sw 1e15
rbl15 xm.bl15 0 1e15
rblb15 xm.blb15 0 1e15
.control
set num_threads=1
option klu
alter vdd dc = 0
alter vvref dc = 0
alter vibs dc = 0
alter iib dc = 0
alter vpd dc = 0
alter rlevel 1e-3
alter rwl15 1e-3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rbl$c 1e-3
  alter rblb$c 1e-3
  alter rq$c 1e-3
end
op
rusage all
dc vsw 0 0.2 0.005
rusage all
alter vlevel dc = 0.3
dc vsw 0 0.3 0.0075
rusage all
print v(xm.xarr.xr15c0.qb)[0] v(xm.xarr.xr15c0.qb)[40] v(xm.vddp) 
quit
.endc
.end
