moolo core_tune: top of the band of the core alone at code 0, VCTRL 0 and 1.8 V, from a kicked tank

.include benches/common/sources.spice

.param vctrl=0

* core rail from the LDO's range, IBIAS through the LDO's input diode unit
Vvddc vddc_src 0 {vdd}
Rvddc vddc_src vddc 0.5
Vgen gen_sup 0 {vdd}
Xgen nbias gen_sup moolo_ibias_gen
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* core enabled, code 0
Ven en 0 {vddl}
Vfast fast 0 0
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10k

Xbias vddc 0 nbias en fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl 0 0 0 0 0 0 0 0 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr

* The operating point is balanced, so a 1 mA, 100 ps pulse into the gates kicks the
* differential mode at the start of every run.
Ikick g1 g2 pulse(0 1m 100p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp

tran 10p 40n 0 10p
wrdata wave_v0 v(g1) v(g2) v(ip) v(in) v(qp) v(qn)
setplot const
destroy tran1

alterparam vctrl=1.8
reset
tran 10p 40n 0 10p
wrdata wave_v18 v(g1) v(g2) v(ip) v(in) v(qp) v(qn)
rusage
.endc

.end
