moolo quad: quadrature and duty of the four LO outputs from a kicked tank, at the code nearest 1575.42 MHz

.include benches/common/sources.spice

.param vddc=1.8
.param kick=0.3
.param seeded_op=0
.param search=1
.param code=64

* core rail, a bench source through a small resistance
Vsup vddc_src 0 {vddc}
Rsup vddc_src vddc 0.2
Cw_vddc vddc 0 200f

* IBIAS into a copy of the LDO's input diode (self-biased cascode)
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen
Xrin nbias ibias 0 sky130_fd_pr__res_high_po W=1 L=110 mult=1 m=1
Xmcas nbias ibias ndiode 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
Xmdiode ndiode nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
Cw_nbias nbias 0 15f

.include benches/common/quad_bench.spice

.end
