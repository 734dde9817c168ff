moolo push: LO frequency at VIN 3.0 and 3.6 V, each from its own settled operating point

.include spice/moolo_analog.spice
.include benches/common/sources.spice

.param vin=3.0
.param rdrive=1k
.param kick=2m
.param tkick=1n
.param tstop=150n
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

* code 128, VCTRL mid-range from the loop filter
Rcode0 code0 0 {rdrive}
Rcode1 code1 0 {rdrive}
Rcode2 code2 0 {rdrive}
Rcode3 code3 0 {rdrive}
Rcode4 code4 0 {rdrive}
Rcode5 code5 0 {rdrive}
Rcode6 code6 0 {rdrive}
Rcode7 code7 vddl {rdrive}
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
* and gmin stepping does the same. The buffers' balanced inverter chains converge only from close
* by: their node c sits at 0.85 V at ff_cold and 1.55 V at tt, and a seed of 1.2 V reaches both.
* We seed every block near its tt state, with the LDO nodes that follow VIN given relative to it,
* which converges directly at all five corners and both inputs.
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

* bank at code 128
.nodeset v(xdut.xcore.nb0)=1.8 v(xdut.xcore.nb1)=1.8 v(xdut.xcore.nb2)=1.8 v(xdut.xcore.nb3)=1.8
.nodeset v(xdut.xcore.nb4)=1.8 v(xdut.xcore.nb5)=1.8 v(xdut.xcore.nb6)=1.8 v(xdut.xcore.nb7)=0
.nodeset v(xdut.xcore.sw0)=0 v(xdut.xcore.sw1)=0 v(xdut.xcore.sw2)=0 v(xdut.xcore.sw3)=0
.nodeset v(xdut.xcore.sw4)=0 v(xdut.xcore.sw5)=0 v(xdut.xcore.sw6)=0 v(xdut.xcore.sw7)=1.8
.nodeset v(xdut.xcore.xa0)=1.137 v(xdut.xcore.xa1)=1.137 v(xdut.xcore.xa2)=1.137 v(xdut.xcore.xa3)=1.137
.nodeset v(xdut.xcore.xa4)=1.137 v(xdut.xcore.xa5)=1.137 v(xdut.xcore.xa6)=1.137 v(xdut.xcore.xa7)=0
.nodeset v(xdut.xcore.xb0)=1.137 v(xdut.xcore.xb1)=1.137 v(xdut.xcore.xb2)=1.137 v(xdut.xcore.xb3)=1.137
.nodeset v(xdut.xcore.xb4)=1.137 v(xdut.xcore.xb5)=1.137 v(xdut.xcore.xb6)=1.137 v(xdut.xcore.xb7)=0

* divider
.nodeset v(xdut.d1)=0.305 v(xdut.d2)=0.305 v(xdut.t1)=0.319 v(xdut.t2)=0.319
.nodeset v(xdut.ip)=1.126 v(xdut.in)=1.126 v(xdut.qp)=1.126 v(xdut.qn)=1.126

* both LO buffers
.nodeset v(xdut.xbuf_i.an)=0.860 v(xdut.xbuf_i.ap)=0.860 v(xdut.xbuf_i.gn)=0.860 v(xdut.xbuf_i.gp)=0.860
.nodeset v(xdut.xbuf_i.bn)=0.762 v(xdut.xbuf_i.bp)=0.762 v(xdut.xbuf_i.cn)=1.2 v(xdut.xbuf_i.cp)=1.2
.nodeset v(xdut.xbuf_i.xn)=1.526 v(xdut.xbuf_i.xp)=1.526 v(xdut.xbuf_i.xh)=1.731 v(xdut.xbuf_i.tail)=0.227
.nodeset v(xdut.xbuf_i.nb)=0.924 v(xdut.xbuf_i.foot)=0.022 v(xdut.xbuf_i.stn)=0.011 v(xdut.xbuf_i.stp)=0.011
.nodeset v(xdut.xbuf_i.enb)=0 v(xdut.xbuf_i.eni)=1.8
.nodeset v(xdut.xbuf_q.an)=0.860 v(xdut.xbuf_q.ap)=0.860 v(xdut.xbuf_q.gn)=0.860 v(xdut.xbuf_q.gp)=0.860
.nodeset v(xdut.xbuf_q.bn)=0.762 v(xdut.xbuf_q.bp)=0.762 v(xdut.xbuf_q.cn)=1.2 v(xdut.xbuf_q.cp)=1.2
.nodeset v(xdut.xbuf_q.xn)=1.526 v(xdut.xbuf_q.xp)=1.526 v(xdut.xbuf_q.xh)=1.731 v(xdut.xbuf_q.tail)=0.227
.nodeset v(xdut.xbuf_q.nb)=0.924 v(xdut.xbuf_q.foot)=0.022 v(xdut.xbuf_q.stn)=0.011 v(xdut.xbuf_q.stp)=0.011
.nodeset v(xdut.xbuf_q.enb)=0 v(xdut.xbuf_q.eni)=1.8
.option gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* two runs with the same step and length, each from its own operating point
save v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)
tran 5p $&tstop 0 10p
wrdata push_3v0.txt v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)

* reset brings the seeds that follow VIN along
alterparam vin=3.6
reset
save v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)
tran 5p $&tstop 0 10p
wrdata push_3v6.txt v(xdut.vddc) v(xdut.vb) v(xdut.xldo.vref) v(xdut.g1) v(xdut.g2) v(lo_ip) v(lo_in) i(vvin)
rusage
.endc

.end
