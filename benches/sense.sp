Sense amplifier offset: one column, input split swept through zero around a read's common mode

* SUPPLIES
vdd vdd 0 {vdd}

* CONTROLS
* The precharge and sense enables come through inverters sized as the control block's drivers,
* loaded with the other 15 columns' gates. Precharge is on from the start and released at 1 ns,
* before the split, as in a read.
vpre pre_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsae sae_s 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
rpre pre_s pre_in 1k
rsae sae_s sae_in 1k
xpre pre_in pre_n vdd 0 inv wn=2.52 wp=5.04
xsae sae_in sae vdd 0 inv wn=1.68 wp=3.36
* 15 columns: 3 fF of precharge gates and 4 fF of sense enable gates each
cpre pre_n 0 45f
csae sae 0 60f

* BITLINES
* Both lines start at VDD under precharge, then move to the common mode of a read split of
* 100 mV, apart by dv. 20 fF of line and cell junctions on each.
.param dv = 0
vbl bl_s 0 pwl(0 {vdd} 1.2n {vdd} 2.2n {vdd - 0.05 + dv/2})
vblb blb_s 0 pwl(0 {vdd} 1.2n {vdd} 2.2n {vdd - 0.05 - dv/2})
rbl bl_s bl 2k
rblb blb_s blb 2k
cbl bl 0 20f
cblb blb 0 20f

* COLUMN
xcol bl blb pre_n sae dout vdd 0 column
cdout dout 0 20f

.control
set num_threads=1
option method=gear
let vddv = @vdd[dc]
let step = 2m
let count = 101
let k = 0
while k < count
  let dvk = (k - (count - 1) / 2) * step
  alterparam dv = $&dvk
  reset
  save dout
  tran 5p 5n 0 20p
  let last = length(time) - 1
  let decision = v(dout)[last] gt vddv / 2
  echo "split $&dvk decision $&decision"
  destroy all
  let k = k + 1
end
echo "sweep points $&count"
quit
.endc
.end
