* moolo model: core rail from a bench source, IBIAS into a copy of the LDO's input diode

* one parameter to a line, because alterparam misses some of those that share a line
.param dvddc=0
.param dvddc_fast=0

* A step of dvddc_fast comes 1 ns into a run, after the operating point, so the bias block's filter holds
* VB at its settled value through the run, as it does against ripple at 1 MHz. dvddc moves the operating
* point itself, so VB has settled to it.
Vvddc vddc_src 0 dc {vddc_core + dvddc} ac 1
+ pwl(0 {vddc_core + dvddc} 1n {vddc_core + dvddc} 1.1n {vddc_core + dvddc + dvddc_fast})
Rvddc vddc_src vddc 0.5

Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen
Xrin nbias ibias 0 sky130_fd_pr__res_high_po W=1 L=110 mult=1 m=1
Xmcas nbias ibias ndiode 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
Xmdiode ndiode nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
