* moolo pn tank: noise of the core referred to a current across the tank, the ladder taps and the latches' tails at the offset
* (body of a deck; benches/pn.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice
.include $ROOT/benches/pn/core.spice

* differential test current across the tank: the impedance for the admittance slope, and
* the input to which .noise refers the noise of every device
Itest g1 g2 dc 0 ac 1

* common mode of the latches' tails, where their low-frequency noise moves the stack
Btail tail 0 v=0.5*(v(t1)+v(t2))

.control
set num_threads=1
set filetype=binary
* KLU gives wrong .noise results, so the sparse solver stays in charge
option sparse
set sqrnoise
op

ac lin 3 $&f_below $&f_above
write tank_ac.raw v(g1) v(g2)

* Each noise run makes a spectral plot and an integrated one, so the spectra are noise1, 3, 5, 7, 9 and 11.
noise v(g1,g2) itest lin 3 $&f_below $&f_above 1
setplot noise1
write tank_noise.raw all

* the ladder's own noise at each tap; the bench rail is noiseless
noise v(xcore.vv1) itest lin 2 $&offset $&offset_above 1
setplot noise3
write ladder_vv1.raw all
noise v(xcore.vv2) itest lin 2 $&offset $&offset_above 1
setplot noise5
write ladder_vv2.raw all
noise v(xcore.vv3) itest lin 2 $&offset $&offset_above 1
setplot noise7
write ladder_vv3.raw all

* The pair's current flows through the rail at the offset, so its noise in the rail current,
* against VB's gain to that current, is its own noise referred to the gates in common mode.
alter @vstep_vb[acmag] = 1
noise v(isense) vstep_vb lin 2 $&offset $&offset_above 1
setplot noise9
write pair_vb.raw all

* every device's noise at the tails' common mode; the bench keeps the latches' own
noise v(tail) vstep_vb lin 2 $&offset $&offset_above 1
setplot noise11
write latch_tail.raw all
.endc

.end
