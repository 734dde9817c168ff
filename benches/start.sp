moolo start: core enable with settled bias, growth to 90 % of the steady tank amplitude

.include benches/common/sources.spice

.param vddc=1.8
.param ten=20n
.param tstop=220n
.csparam tstop={tstop}

* core rail as the LDO holds it, IBIAS through the LDO's input diode unit
Vvddc vddc_src 0 {vddc}
Rvddc vddc_src vddc 0.5
Vgen gen_sup 0 {vdd}
Xgen nbias gen_sup moolo_ibias_gen
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* EN_CORE and VB_FAST as the sequencer gives them, VDDL levels through 50 ohm. VB_FAST stays high
* through CORE_START and seven cycles of READY, longer than this run.
Ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddl})
Ren en_src en 50
Vfast fast_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddl})
Rfast fast_src fast 50

* code 128, VCTRL mid-range from the loop filter
Vhi code_hi 0 {vddl}
Vctrl vctrl_src 0 0.9
Rctrl vctrl_src vctrl 10k

Xbias vddc 0 nbias en fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl 0 0 0 0 0 0 0 code_hi moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr

* buffers with their mixer gates, the divider's real load
Xbuf vddc 0 en ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf
Xmix1 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix2 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix3 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix4 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cw1 lo_ip 0 15f
Cw2 lo_in 0 15f
Cw3 lo_qp 0 15f
Cw4 lo_qn 0 15f

* The balanced tank needs a seed: 20 uA for 200 ps into the gates, a few mV, at the enable.
Ikick g1 g2 pulse(0 20u {ten+1n} 20p 20p 200p 1)

.control
set num_threads=1
save v(g1) v(g2) v(ip) v(in) v(vb) v(en) i(vvddc)
tran 5p $&tstop 0 10p
set wr_singlescale
wrdata start.txt v(g1) v(g2) v(ip) v(in) v(vb) v(en) i(vvddc)
rusage
.endc

.end
