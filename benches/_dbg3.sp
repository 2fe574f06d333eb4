control timing in sequence
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vclr clr 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vclk clk 0 pulse(0 {vdd} 200n 0.1n 0.1n 10n 20n)
vre re 0 {vdd}
vrdy rdy 0 pwl(0 0 100n 0 100.1n {vdd})
xc clk pd clr 0 0 0 0 0 re 0 0 0 0 0 0 0 rdy a0 a1 a2 a3 wlen allon pre_n sae wen s0 s1 s2 s3 d0 d1 d2 d3 pds clrs hdr blc rego rets vddp vdd 0 control
cl wlen 0 50f
cs sae 0 130f
cp pre_n 0 70f
.control
set num_threads=1
tran 10p 260n
wrdata ctl.txt v(clk) v(xc.acc) v(xc.sae_n) v(xc.fired) v(xc.rbl_high) v(xc.rbl) v(wlen) v(sae) v(pre_n) v(xc.prech_ok) v(xc.re_l) v(vddp)
quit
.endc
.end
