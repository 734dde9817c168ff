* moolo model: bias block, core, transformers, detector and LO buffers on VDDC, code and VCTRL from the run's parameters

* one parameter to a line, because alterparam misses some of those that share a line
.param vctrl=0.9

Vvddl vddl 0 {vddl}

* bank code at VDDL levels, VCTRL from the loop filter
.include ../common/bank_code.spice
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 1k

Xbias vddc 0 nbias en_core vb_fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl
+ code0 code1 code2 code3 code4 code5 code6 code7 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr
Xdetect vddc vddl 0 en_core g1 g2 ndet amp_ok moolo_detect
Camp_ok amp_ok 0 5f

* LO buffers with their mixer gates
Xbuf vddc 0 en_core ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

* estimated wire loads, as in the analog netlist
Cw_vddc vddc 0 200f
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

* Newton from scratch can throw a varactor node far enough to overflow the kit model's
* log(cosh()), so the tank and the varactor ladder start near where they settle and
* source stepping, not gmin stepping, takes over when Newton fails.
.nodeset v(vb)=0.7 v(g1)=0.7 v(g2)=0.7
.nodeset v(xcore.vv1)=0.64 v(xcore.vv2)=1.14 v(xcore.vv3)=1.49
.nodeset v(xcore.nva1)=0.64 v(xcore.nva2)=1.14 v(xcore.nva3)=1.49
.nodeset v(xcore.nvb1)=0.64 v(xcore.nvb2)=1.14 v(xcore.nvb3)=1.49
.nodeset v(xcore.xcva1.p2)=0.9 v(xcore.xcva2.p2)=0.9 v(xcore.xcva3.p2)=0.9
.nodeset v(xcore.xcvb1.p2)=0.9 v(xcore.xcvb2.p2)=0.9 v(xcore.xcvb3.p2)=0.9

* bank at the run's code: a unit switched in pulls its plates to ground, one out floats at VV2
.nodeset v(xcore.nb0)={1.8*(1-code_bit0)} v(xcore.nb1)={1.8*(1-code_bit1)}
.nodeset v(xcore.nb2)={1.8*(1-code_bit2)} v(xcore.nb3)={1.8*(1-code_bit3)}
.nodeset v(xcore.nb4)={1.8*(1-code_bit4)} v(xcore.nb5)={1.8*(1-code_bit5)}
.nodeset v(xcore.nb6)={1.8*(1-code_bit6)} v(xcore.nb7)={1.8*(1-code_bit7)}
.nodeset v(xcore.sw0)={1.8*code_bit0} v(xcore.sw1)={1.8*code_bit1}
.nodeset v(xcore.sw2)={1.8*code_bit2} v(xcore.sw3)={1.8*code_bit3}
.nodeset v(xcore.sw4)={1.8*code_bit4} v(xcore.sw5)={1.8*code_bit5}
.nodeset v(xcore.sw6)={1.8*code_bit6} v(xcore.sw7)={1.8*code_bit7}
.nodeset v(xcore.xa0)={1.137*(1-code_bit0)} v(xcore.xa1)={1.137*(1-code_bit1)}
.nodeset v(xcore.xa2)={1.137*(1-code_bit2)} v(xcore.xa3)={1.137*(1-code_bit3)}
.nodeset v(xcore.xa4)={1.137*(1-code_bit4)} v(xcore.xa5)={1.137*(1-code_bit5)}
.nodeset v(xcore.xa6)={1.137*(1-code_bit6)} v(xcore.xa7)={1.137*(1-code_bit7)}
.nodeset v(xcore.xb0)={1.137*(1-code_bit0)} v(xcore.xb1)={1.137*(1-code_bit1)}
.nodeset v(xcore.xb2)={1.137*(1-code_bit2)} v(xcore.xb3)={1.137*(1-code_bit3)}
.nodeset v(xcore.xb4)={1.137*(1-code_bit4)} v(xcore.xb5)={1.137*(1-code_bit5)}
.nodeset v(xcore.xb6)={1.137*(1-code_bit6)} v(xcore.xb7)={1.137*(1-code_bit7)}
.option gminsteps=0
