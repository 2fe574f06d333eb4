Vetsel power-down leakage

.include macro_fixture.inc
.include ../cells/vetsel_macro.spice

* The operating point can leave latches undecided, so the current is averaged late in a transient.

.control
set num_threads=1
save vdd#branch vvref#branch xm.vdda xm.vddp
tran 10n 10u
meas tran i_vdd avg i(vdd) from=8u to=10u
meas tran i_vref avg i(vvref) from=8u to=10u
let i_pd_na = -1e9 * (i_vdd + i_vref)
echo "i_pd_na = $&i_pd_na"
.endc
.end
