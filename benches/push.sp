moolo push: LO frequency at VIN 3.0 and 3.6 V, each from its own settled operating point, at the code nearest 1575.42 MHz

.include spice/moolo_analog.spice
.include benches/common/sources.spice

.param vin=3.0
.param rdrive=1k
.param kick=2m
.param tkick=1n
.param tstop=115n
.param code=64
.csparam tstop={tstop}

* VIN through the package, swept; the chip's IBIAS generator stays on the corner's supply
Vvin vin_src 0 {vin}
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl}
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen

* LDO and core enabled, both fast-start switches open
Ren_ldo vddl en_ldo {rdrive}
Ren_core vddl en_core {rdrive}
Rref_fast ref_fast 0 {rdrive}
Rvb_fast vb_fast 0 {rdrive}

* bank code from the search below, VCTRL mid-range from the loop filter
.include benches/common/bank_code.spice
Vctrl vctrl_src 0 0.9
Rctrl vctrl_src vctrl 1k

Xdut vin vddl 0 ibias en_ldo ref_fast en_core vb_fast vctrl
+ code0 code1 code2 code3 code4 code5 code6 code7 lo_ip lo_in lo_qp lo_qn amp_ok moolo_analog
Camp_ok amp_ok 0 5f

* mixer switch gate and wire on each LO output
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwire_ip lo_ip 0 15f
Cwire_in lo_in 0 15f
Cwire_qp lo_qp 0 15f
Cwire_qn lo_qn 0 15f

* The operating point leaves the tank balanced, so a short pulse between the gates starts it
* close to its final swing.
Ikick xdut.g1 xdut.g2 pulse(0 {kick} {tkick} 20p 20p 120p 1)

* Operating point seeds
* Newton from scratch throws VDDC far enough for the varactor model's log(cosh()) to overflow,
* and gmin stepping does the same. We seed every block near its tt state, with
* the LDO nodes that follow VIN given relative to it.
.nodeset v(xdut.xldo.bc)={vin-0.609} v(xdut.xldo.bm)={vin-1.611} v(xdut.xldo.end)={vin-0.003}
.nodeset v(xdut.xldo.nm)={vin-1.470} v(xdut.xldo.nz)={vin-1.520} v(xdut.xldo.pgate)={vin-1.520}
.nodeset v(xdut.xldo.pb)={vin-0.630} v(xdut.xldo.pk)={vin-0.631} v(xdut.xldo.pt)={vin-0.635}
.nodeset v(xdut.xldo.py)={vin-0.627} v(xdut.xldo.pz)={vin-0.633}
.nodeset v(xdut.xldo.pc)={vin-2.032} v(xdut.xldo.pg)={vin-1.380}
.nodeset v(xdut.xldo.bg)=1.881 v(xdut.xldo.bgd)=1.423 v(xdut.xldo.bt)=0.381
.nodeset v(xdut.xldo.d1)=0.674 v(xdut.xldo.d2)=0.675 v(xdut.xldo.fb)=1.508
.nodeset v(xdut.xldo.ncas)=1.723 v(xdut.xldo.ncd)=1.070 v(xdut.xldo.nt)=0.375
.nodeset v(xdut.xldo.ntail)=1.070 v(xdut.xldo.nx)=0.481 v(xdut.xldo.ny)=0.483
.nodeset v(xdut.xldo.vbuf)=1.509 v(xdut.xldo.vref)=1.509 v(xdut.xldo.vrefr)=1.512

* rail, bias, tank and varactor ladder
.nodeset v(xdut.vddc)=1.800 v(xdut.nbias)=1.073 v(xdut.vb)=0.768 v(xdut.g1)=0.768 v(xdut.g2)=0.768
.nodeset v(xdut.xcore.vv1)=0.642 v(xdut.xcore.vv2)=1.138 v(xdut.xcore.vv3)=1.490
.nodeset v(xdut.xcore.nva1)=0.642 v(xdut.xcore.nva2)=1.138 v(xdut.xcore.nva3)=1.490
.nodeset v(xdut.xcore.nvb1)=0.642 v(xdut.xcore.nvb2)=1.138 v(xdut.xcore.nvb3)=1.490
.nodeset v(xdut.xcore.xcva1.p2)=0.9 v(xdut.xcore.xcva2.p2)=0.9 v(xdut.xcore.xcva3.p2)=0.9
.nodeset v(xdut.xcore.xcvb1.p2)=0.9 v(xdut.xcore.xcvb2.p2)=0.9 v(xdut.xcore.xcvb3.p2)=0.9

* bank at the run's code: a unit switched in pulls its plates to ground, one out floats at VV2
.nodeset v(xdut.xcore.nb0)={1.8*(1-code_bit0)} v(xdut.xcore.nb1)={1.8*(1-code_bit1)}
.nodeset v(xdut.xcore.nb2)={1.8*(1-code_bit2)} v(xdut.xcore.nb3)={1.8*(1-code_bit3)}
.nodeset v(xdut.xcore.nb4)={1.8*(1-code_bit4)} v(xdut.xcore.nb5)={1.8*(1-code_bit5)}
.nodeset v(xdut.xcore.nb6)={1.8*(1-code_bit6)} v(xdut.xcore.nb7)={1.8*(1-code_bit7)}
.nodeset v(xdut.xcore.sw0)={1.8*code_bit0} v(xdut.xcore.sw1)={1.8*code_bit1}
.nodeset v(xdut.xcore.sw2)={1.8*code_bit2} v(xdut.xcore.sw3)={1.8*code_bit3}
.nodeset v(xdut.xcore.sw4)={1.8*code_bit4} v(xdut.xcore.sw5)={1.8*code_bit5}
.nodeset v(xdut.xcore.sw6)={1.8*code_bit6} v(xdut.xcore.sw7)={1.8*code_bit7}
.nodeset v(xdut.xcore.xa0)={1.137*(1-code_bit0)} v(xdut.xcore.xa1)={1.137*(1-code_bit1)}
.nodeset v(xdut.xcore.xa2)={1.137*(1-code_bit2)} v(xdut.xcore.xa3)={1.137*(1-code_bit3)}
.nodeset v(xdut.xcore.xa4)={1.137*(1-code_bit4)} v(xdut.xcore.xa5)={1.137*(1-code_bit5)}
.nodeset v(xdut.xcore.xa6)={1.137*(1-code_bit6)} v(xdut.xcore.xa7)={1.137*(1-code_bit7)}
.nodeset v(xdut.xcore.xb0)={1.137*(1-code_bit0)} v(xdut.xcore.xb1)={1.137*(1-code_bit1)}
.nodeset v(xdut.xcore.xb2)={1.137*(1-code_bit2)} v(xdut.xcore.xb3)={1.137*(1-code_bit3)}
.nodeset v(xdut.xcore.xb4)={1.137*(1-code_bit4)} v(xdut.xcore.xb5)={1.137*(1-code_bit5)}
.nodeset v(xdut.xcore.xb6)={1.137*(1-code_bit6)} v(xdut.xcore.xb7)={1.137*(1-code_bit7)}

* divider
.nodeset v(xdut.d1)=0.305 v(xdut.d2)=0.305 v(xdut.t1)=0.319 v(xdut.t2)=0.319
.nodeset v(xdut.ip)=1.126 v(xdut.in)=1.126 v(xdut.qp)=1.126 v(xdut.qn)=1.126

* LO buffer: both channels balanced, as at tt
.nodeset v(xdut.xbuf.nb)=0.924 v(xdut.xbuf.eni)=1.8 v(xdut.xbuf.enb)=0
.nodeset v(xdut.xbuf.xi.ap)=0.857 v(xdut.xbuf.xi.an)=0.857 v(xdut.xbuf.xi.gp)=0.857 v(xdut.xbuf.xi.gn)=0.857
.nodeset v(xdut.xbuf.xi.bp)=0.477 v(xdut.xbuf.xi.bn)=0.477 v(xdut.xbuf.xi.stp)=0.461 v(xdut.xbuf.xi.stn)=0.461
.nodeset v(xdut.xbuf.xi.xp)=1.471 v(xdut.xbuf.xi.xn)=1.471 v(xdut.xbuf.xi.tail)=0.305 v(xdut.xbuf.xi.foot)=0.018
.nodeset v(xdut.xbuf.xq.ap)=0.857 v(xdut.xbuf.xq.an)=0.857 v(xdut.xbuf.xq.gp)=0.857 v(xdut.xbuf.xq.gn)=0.857
.nodeset v(xdut.xbuf.xq.bp)=0.477 v(xdut.xbuf.xq.bn)=0.477 v(xdut.xbuf.xq.stp)=0.461 v(xdut.xbuf.xq.stn)=0.461
.nodeset v(xdut.xbuf.xq.xp)=1.471 v(xdut.xbuf.xq.xn)=1.471 v(xdut.xbuf.xq.tail)=0.305 v(xdut.xbuf.xq.foot)=0.018

* bias block's fast replica, off with VB_FAST low
.nodeset v(xdut.xbias.rtopf)=0.461 v(xdut.xbias.lrf)=0.461 v(xdut.xbias.vbrf)=0.256
.option gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Code search at 3.0 V: the tank's period over 10 cycles at codes 64 and 192, the code on the line through
* 1/f^2 that puts the LO at 1575.42 MHz, then once more through that code and the nearer of the two.
* Plots are dropped between runs, so the squared periods are kept as variables.
alterparam code = 64
reset
save v(xdut.g1) v(xdut.g2)
tran 5p 12n 0 5p
let tank = v(xdut.g1) - v(xdut.g2)
meas tran find_start when tank=0 rise=1 td=7n
meas tran find_stop when tank=0 rise=11 td=7n
let y_now = ((find_stop - find_start)/10)^2
set y_a = $&y_now
setplot const
destroy tran1
alterparam code = 192
reset
save v(xdut.g1) v(xdut.g2)
tran 5p 12n 0 5p
let tank = v(xdut.g1) - v(xdut.g2)
meas tran find_start when tank=0 rise=1 td=7n
meas tran find_stop when tank=0 rise=11 td=7n
let y_now = ((find_stop - find_start)/10)^2
set y_b = $&y_now
setplot const
destroy tran1
let y_target = 1/(2*1575.42e6)^2
let code_line = 64 + 128*(y_target - $y_a)/($y_b - $y_a)
let code_pick = floor(code_line + 0.5)*(code_line gt 0)*(code_line lt 255) + 255*(code_line ge 255)
if (code_pick ne 64) & (code_pick ne 192)
  alterparam code = $&code_pick
reset
save v(xdut.g1) v(xdut.g2)
tran 5p 12n 0 5p
let tank = v(xdut.g1) - v(xdut.g2)
meas tran find_start when tank=0 rise=1 td=7n
meas tran find_stop when tank=0 rise=11 td=7n
let y_now = ((find_stop - find_start)/10)^2
  set y_c = $&y_now
  setplot const
  destroy tran1
  let near_a = abs(code_pick - 64) le abs(code_pick - 192)
  let code_near = 64*near_a + 192*(1 - near_a)
  let y_near = $y_a*near_a + $y_b*(1 - near_a)
  let code_line = code_pick + (code_near - code_pick)*(y_target - $y_c)/(y_near - $y_c)
  let code_pick = floor(code_line + 0.5)*(code_line gt 0)*(code_line lt 255) + 255*(code_line ge 255)
end
echo "code = $&code_pick"
alterparam code = $&code_pick
reset

* two runs with the same step and length, each from its own operating point
save v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)
tran 5p $&tstop 0 10p
wrdata push_3v0.txt v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)

* reset brings the seeds that follow VIN along
alterparam vin=3.6
alterparam code = $&code_pick
reset
save v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)
tran 5p $&tstop 0 10p
wrdata push_3v6.txt v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)
rusage
.endc

.end
