Vetsel DRV of the critical row: DC butterflies, then stepped retention codes in transient

.include macro_fixture.inc
* MACRO
xm vdd 0 vref ibias clk pd clr ret code0 code1 code2 code3 code4 addr0 addr1 addr2 addr3 re we
+ csel0 csel1 din0 din1 din2 din3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rdy drv_macro
.nodeset v(xm.reg_on)=0
.nodeset v(xm.xcol0.q)=0 v(xm.xcol0.qb)={vdd} v(xm.xcol1.q)=0 v(xm.xcol1.qb)={vdd} v(xm.xcol2.q)=0 v(xm.xcol2.qb)={vdd} v(xm.xcol3.q)=0 v(xm.xcol3.qb)={vdd} v(xm.xcol4.q)=0 v(xm.xcol4.qb)={vdd} v(xm.xcol5.q)=0 v(xm.xcol5.qb)={vdd} v(xm.xcol6.q)=0 v(xm.xcol6.qb)={vdd} v(xm.xcol7.q)=0 v(xm.xcol7.qb)={vdd} v(xm.xcol8.q)=0 v(xm.xcol8.qb)={vdd} v(xm.xcol9.q)=0 v(xm.xcol9.qb)={vdd} v(xm.xcol10.q)=0 v(xm.xcol10.qb)={vdd} v(xm.xcol11.q)=0 v(xm.xcol11.qb)={vdd} v(xm.xcol12.q)=0 v(xm.xcol12.qb)={vdd} v(xm.xcol13.q)=0 v(xm.xcol13.qb)={vdd} v(xm.xcol14.q)=0 v(xm.xcol14.qb)={vdd} v(xm.xcol15.q)=0 v(xm.xcol15.qb)={vdd}
.include drv_macro.inc

* BUTTERFLY FORCING
* Used only for the DC butterflies; altered to 1e15 ohm before the transient. The array supply is
* forced at each level, and each node of row 15 in turn from the sweep source.
vlevel level 0 dc 0.3
rlevel xm.vdda level 1e15
vsw sw 0 dc 0
rallon xm.allon 0 1e15
rq0 xm.xarr.xr15c0.q sw 1e15
rqb0 xm.xarr.xr15c0.qb sw 1e15
rq1 xm.xarr.xr15c1.q sw 1e15
rqb1 xm.xarr.xr15c1.qb sw 1e15
rq2 xm.xarr.xr15c2.q sw 1e15
rqb2 xm.xarr.xr15c2.qb sw 1e15
rq3 xm.xarr.xr15c3.q sw 1e15
rqb3 xm.xarr.xr15c3.qb sw 1e15
rq4 xm.xarr.xr15c4.q sw 1e15
rqb4 xm.xarr.xr15c4.qb sw 1e15
rq5 xm.xarr.xr15c5.q sw 1e15
rqb5 xm.xarr.xr15c5.qb sw 1e15
rq6 xm.xarr.xr15c6.q sw 1e15
rqb6 xm.xarr.xr15c6.qb sw 1e15
rq7 xm.xarr.xr15c7.q sw 1e15
rqb7 xm.xarr.xr15c7.qb sw 1e15
rq8 xm.xarr.xr15c8.q sw 1e15
rqb8 xm.xarr.xr15c8.qb sw 1e15
rq9 xm.xarr.xr15c9.q sw 1e15
rqb9 xm.xarr.xr15c9.qb sw 1e15
rq10 xm.xarr.xr15c10.q sw 1e15
rqb10 xm.xarr.xr15c10.qb sw 1e15
rq11 xm.xarr.xr15c11.q sw 1e15
rqb11 xm.xarr.xr15c11.qb sw 1e15
rq12 xm.xarr.xr15c12.q sw 1e15
rqb12 xm.xarr.xr15c12.qb sw 1e15
rq13 xm.xarr.xr15c13.q sw 1e15
rqb13 xm.xarr.xr15c13.qb sw 1e15
rq14 xm.xarr.xr15c14.q sw 1e15
rqb14 xm.xarr.xr15c14.qb sw 1e15
rq15 xm.xarr.xr15c15.q sw 1e15
rqb15 xm.xarr.xr15c15.qb sw 1e15

.control
set num_threads=1
let vddv = @vdd[dc]
alter vclr dc = $&vddv
alter rallon 1e-3
alter rlevel 1e-3
alter vlevel dc = 0.3
op
rusage all
option reltol=1e-2 vntol=1e-5 abstol=1e-10
dc vsw 0 0.3 0.05
rusage all
quit
.endc
.end
