* moolo model tank: kicked tank at the fit's codes, VCTRL values and VDDC steps, one run per case
* (body of a deck; benches/model.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice
.include $ROOT/benches/model/rail.spice
.include $ROOT/benches/model/core.spice

* core enabled with its bias settled, as in READY
Ren_core vddl en_core 1k
Rvb_fast vb_fast 0 1k

* The operating point is balanced: a 100 ps current pulse into the gates starts the tank.
Ikick g1 g2 pulse(0 1m 100p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
option interp
set filetype=binary

* every net of the quiet core at the varactor's code, the seeds of the reference run's operating point
op
write tank_op.raw all
destroy all

* VB's filter, from the bias block's replica to the tank's centre taps
ac dec 10 1 10meg
wrdata tank_vb vr(vb) vi(vb) vr(xbias.vbr) vi(xbias.vbr)
destroy all

* per case: code, VCTRL, and which way VDDC moves, within the run or before it (compose reads a
* negative entry as a subtraction)
compose codes values 0 64 192 255 $&vary_code $&vary_code $&vary_code $&vary_code $&vary_code $&vary_code
compose ctrls values 0.9 0.9 0.9 0.9 0 0.3 0.6 1.2 1.5 1.8
compose fast_ups values 0 0 0 0 0 0 0 0 0 0 1 0 0 0
compose fast_downs values 0 0 0 0 0 0 0 0 0 0 0 1 0 0
compose settled_ups values 0 0 0 0 0 0 0 0 0 0 0 0 1 0
compose settled_downs values 0 0 0 0 0 0 0 0 0 0 0 0 0 1
let k = 0
foreach name c0 c64 c192 c255 v00 v03 v06 v12 v15 v18 fast_up fast_down settled_up settled_down
  let code_now = $&vary_code
  let ctrl_now = 0.9
  if k lt 10
    let code_now = codes[k]
    let ctrl_now = ctrls[k]
  end
  let fast_now = step_vddc*(fast_ups[k] - fast_downs[k])
  let settled_now = step_vddc*(settled_ups[k] - settled_downs[k])
  alterparam code = $&code_now
  alterparam vctrl = $&ctrl_now
  alterparam dvddc_fast = $&fast_now
  alterparam dvddc = $&settled_now
  reset
  save v(g1) v(g2) v(ip) v(in) v(vddc) i(vvddc)
  tran 10p $&tstop 0 10p
  wrdata tank_$name v(g1) v(g2) v(ip) v(in) v(vddc) i(vvddc)
  setplot const
  destroy tran1
  let k = k + 1
end
rusage
.endc

.end
