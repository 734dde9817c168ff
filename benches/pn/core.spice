* moolo pn: core, transformers, bias block, detector and LO buffers on a bench rail at VDDC

* one parameter to a line, because alterparam misses some of those that share a line
.param dvddc=0
.param dvb=0
.param vctrl={vctrl_mid}
.param kick=1m
.param dit=0

* core rail at the LDO's target, moved by dvddc
Vvddc vddc 0 {vddc_core + dvddc}

* rail current as a voltage (1 V/A), for the pair's low-frequency noise; it loads nothing
Hsense isense 0 Vvddc 1

* IBIAS into a copy of the LDO's input diode (self-biased cascode)
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen
Xrin nbias ibias 0 sky130_fd_pr__res_high_po W=1 L=110 mult=1 m=1
Xmcas nbias ibias ndiode 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
Xmdiode ndiode nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* sequencer outputs in READY, VDDL levels through 1 kohm
Vvddl vddl 0 {vddl}
Ren_core vddl en_core 1k
Rvb_fast vb_fast 0 1k

* bank code from the run's parameter, VCTRL from the loop filter
.include ../common/bank_code.spice
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10k

* The tank's centre taps sit behind Vstep_vb, so a run can move VB by a known amount
* while the bias block and its filter stay as built.
Xbias vddc 0 nbias en_core vb_fast vb_bias ndet moolo_bias
Vstep_vb vb vb_bias {dvb}

Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl
+ code0 code1 code2 code3 code4 code5 code6 code7 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr
Xdetect vddc vddl 0 en_core g1 g2 ndet amp_ok moolo_detect

* LO buffers with their mixer gates
Xbuf vddc 0 en_core ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

* estimated wire loads, as in the analog netlist
Cw_vb vb 0 20f
Cw_nbias nbias 0 15f
Cw_ndet ndet 0 15f
Cw_ip ip 0 10f
Cw_in in 0 10f
Cw_qp qp 0 10f
Cw_qn qn 0 10f
Cw_lo_ip lo_ip 0 15f
Cw_lo_in lo_in 0 15f
Cw_lo_qp lo_qp 0 15f
Cw_lo_qn lo_qn 0 15f

* A common current into the latches' tails moves their common mode as the latches' own
* low-frequency noise does, so a run can measure the LO against it.
Itail1 vddc t1 {dit}
Itail2 vddc t2 {dit}

* The operating point is balanced: a 100 ps current pulse into the gates starts the tank.
Ikick g1 g2 pulse(0 {kick} 100p 10p 10p 100p 1)

* Newton from scratch can throw a varactor node far enough to overflow the kit model's
* log(cosh()), so the tank and the varactor ladder start near where they settle and
* source stepping, not gmin stepping, takes over when Newton fails.
.nodeset v(vb)=0.7 v(vb_bias)=0.7 v(g1)=0.7 v(g2)=0.7
.nodeset v(xcore.vv1)=0.64 v(xcore.vv2)=1.14 v(xcore.vv3)=1.49
.nodeset v(xcore.nva1)=0.64 v(xcore.nva2)=1.14 v(xcore.nva3)=1.49
.nodeset v(xcore.nvb1)=0.64 v(xcore.nvb2)=1.14 v(xcore.nvb3)=1.49
.option gminsteps=0
