moolo quad: quadrature and duty of the four LO outputs from a kicked tank at code 128

.include benches/common/sources.spice

.param vddc=1.8
.param vbq=0.8
.param kick=4m
.param tstop=30n
.csparam tstop={tstop}

* core rail, a bench source through a small resistance
Vsup vddc_src 0 {vddc}
Rsup vddc_src vddc 0.2
Cw_vddc vddc 0 200f

* enables, code 128 and VCTRL
Ven en_src 0 {vddl}
Ren en_src en_core 50
Vfast fast_src 0 0
Rfast fast_src vb_fast 50
Vhigh code_high 0 {vddl}
Rcode7 code_high code7 1k
Rcode_low code_low 0 1k
Vctrl ctrl_src 0 0.9
Rctrl ctrl_src vctrl 1k

* IBIAS into a copy of the LDO's input diode (self-biased cascode)
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen
Xrin nbias ibias 0 sky130_fd_pr__res_high_po W=1 L=110 mult=1 m=1
Xmcas nbias ibias ndiode 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
Xmdiode ndiode nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
Cw_nbias nbias 0 15f

* bias block, core and both transformers
Xbias vddc 0 nbias en_core vb_fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl
+ code_low code_low code_low code_low code_low code_low code_low code7 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr
Cw_vb vb 0 20f
Cw_ndet ndet 0 15f
Cw_ip ip 0 10f
Cw_in in 0 10f
Cw_qp qp 0 10f
Cw_qn qn 0 10f

* LO buffers, each rail through its own ammeter
Vbuf_i vddc vddc_i 0
Vbuf_q vddc vddc_q 0
Xbuf_i vddc_i 0 en_core ip in lo_ip lo_in moolo_lobuf
Xbuf_q vddc_q 0 en_core qp qn lo_qp lo_qn moolo_lobuf

* mixer switch gate and wire on each output
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwire_ip lo_ip 0 15f
Cwire_in lo_in 0 15f
Cwire_qp lo_qp 0 15f
Cwire_qn lo_qn 0 15f

* The balanced tank would sit at its operating point for ever, so the gates start a few mV
* apart around VB. vbq is replaced by VB's own operating point before the transient.
.ic v(g1)={vbq+kick/2} v(g2)={vbq-kick/2}

.control
set num_threads=1

* VB from the bias block's operating point with the core enabled
op
let vb_op = v(vb)
echo "vb_op_v = $&vb_op"
alterparam vbq = $&vb_op
reset

save v(vddc) v(vb) v(g1) v(g2) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) i(vbuf_i) i(vbuf_q) i(vsup)
tran 1p $&tstop 0 2p
set wr_singlescale
set wr_vecnames
wrdata quad.txt v(vddc) v(vb) v(g1) v(g2) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) i(vbuf_i) i(vbuf_q) i(vsup)
rusage
.endc

.end
