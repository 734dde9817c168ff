* moolo pn swing: kicked tank with VDDC, VB, VCTRL and the latches' tails moved each way, one run per case
* (body of a deck; benches/pn.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice
.include $ROOT/benches/pn/core.spice

.control
set num_threads=1
set wr_singlescale
option interp

* per case: which rail moves, up or down (compose reads a negative entry as a subtraction)
compose vddc_up values 0 1 0 0 0 0 0 0 0
compose vddc_down values 0 0 1 0 0 0 0 0 0
compose vb_up values 0 0 0 1 0 0 0 0 0
compose vb_down values 0 0 0 0 1 0 0 0 0
compose ctrl_up values 0 0 0 0 0 1 0 0 0
compose ctrl_down values 0 0 0 0 0 0 1 0 0
compose tail_up values 0 0 0 0 0 0 0 1 0
compose tail_down values 0 0 0 0 0 0 0 0 1
* The VB filter holds VB still at the offset while VDDC moves, so the VDDC cases step the rail
* with VB put back at its nominal value.
op
let vb_now = v(vb_bias)
set vb_nominal = $&vb_now
setplot const
destroy all
let dvddc_now = step_vddc
alterparam dvddc = $&dvddc_now
reset
op
let hold_now = $vb_nominal - v(vb_bias)
set hold_up = $&hold_now
setplot const
destroy all
let dvddc_now = -step_vddc
alterparam dvddc = $&dvddc_now
reset
op
let hold_now = $vb_nominal - v(vb_bias)
set hold_down = $&hold_now
setplot const
destroy all

let k = 0
foreach name nominal vddc_up vddc_down vb_up vb_down vctrl_up vctrl_down tail_up tail_down
  let dvddc_now = step_vddc*(vddc_up[k] - vddc_down[k])
  let dvb_now = step_vb*(vb_up[k] - vb_down[k]) + $hold_up*vddc_up[k] + $hold_down*vddc_down[k]
  let ctrl_now = vctrl_mid + step_vctrl*(ctrl_up[k] - ctrl_down[k])
  alterparam dvddc = $&dvddc_now
  alterparam dvb = $&dvb_now
  let dit_now = step_tail*(tail_up[k] - tail_down[k])
  alterparam vctrl = $&ctrl_now
  alterparam dit = $&dit_now
  reset
  save v(g1) v(g2) v(ip) v(in) i(vvddc) v(t1) v(t2)
  tran 10p $&tstop 0 10p
  wrdata swing_$name v(g1) v(g2) v(ip) v(in) i(vvddc) v(t1) v(t2)
  setplot const
  destroy all
  let k = k + 1
end
.endc

.end
