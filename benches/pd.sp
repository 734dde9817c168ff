moolo pd: whole macro held in power-down, with the logic supply up and with it at 0 V

.include spice/moolo_analog.spice
.include benches/common/sources.spice

.param rdrive=1k
.param tstop=4u
.csparam tstop={tstop}

* Two copies of the macro side by side, each with its own VIN, generator and mixer loads.
* Copy a has VDDL up and the sequencer in OFF, so every enable is driven low. Copy b has VDDL at
* 0 V, so the enables and CODE sit at 0 V too. The generator keeps driving IBIAS in both, as a
* chip whose bandgap stays on during power-down would.
Vvin_a vin_src_a 0 {vdd}
Xfeed_a vin_src_a vin_a moolo_vin_feed
Vvddl_a vddl_a 0 {vddl}
Vgen_a gen_sup_a 0 {vdd}
Xgen_a gen_a gen_sup_a moolo_ibias_gen
Vpin_a gen_a ibias_a 0

Vvin_b vin_src_b 0 {vdd}
Xfeed_b vin_src_b vin_b moolo_vin_feed
Vvddl_b vddl_b 0 0
Vgen_b gen_sup_b 0 {vdd}
Xgen_b gen_b gen_sup_b moolo_ibias_gen
Vpin_b gen_b ibias_b 0

* sequencer outputs in OFF (PD clears every flop), behind the same 1 kohm drivers as in top
Ren_ldo_a en_ldo_a 0 {rdrive}
Rfast_a ref_fast_a 0 {rdrive}
Ren_core_a en_core_a 0 {rdrive}
Rvb_a vb_fast_a 0 {rdrive}
Ren_ldo_b en_ldo_b 0 {rdrive}
Rfast_b ref_fast_b 0 {rdrive}
Ren_core_b en_core_b 0 {rdrive}
Rvb_b vb_fast_b 0 {rdrive}

* code 128 from VDDL, VCTRL held by the loop filter
Rcode7_a code7_a vddl_a {rdrive}
Rcode7_b code7_b vddl_b {rdrive}
Vctrl vctrl_src 0 0.9
Rctrl_a vctrl_src vctrl_a 1k
Rctrl_b vctrl_src vctrl_b 1k

Xdut_a vin_a vddl_a 0 ibias_a en_ldo_a ref_fast_a en_core_a vb_fast_a vctrl_a
+ 0 0 0 0 0 0 0 code7_a ip_a in_a qp_a qn_a amp_ok_a moolo_analog
Xdut_b vin_b vddl_b 0 ibias_b en_ldo_b ref_fast_b en_core_b vb_fast_b vctrl_b
+ 0 0 0 0 0 0 0 code7_b ip_b in_b qp_b qn_b amp_ok_b moolo_analog

* mixer gates on the LO outputs
Xmix_ip_a 0 ip_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in_a 0 in_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp_a 0 qp_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn_a 0 qn_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_ip_b 0 ip_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in_b 0 in_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp_b 0 qp_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn_b 0 qn_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

* operating point
* The varactor model's log(cosh()) overflows if the first Newton step throws its nodes far off,
* so they start at their power-down values.
.nodeset v(xdut_a.g1)=0 v(xdut_a.g2)=0 v(xdut_a.vb)=0
.nodeset v(xdut_a.xcore.nva1)=0 v(xdut_a.xcore.nva2)=0 v(xdut_a.xcore.nva3)=0
.nodeset v(xdut_a.xcore.nvb1)=0 v(xdut_a.xcore.nvb2)=0 v(xdut_a.xcore.nvb3)=0
.nodeset v(xdut_b.g1)=0 v(xdut_b.g2)=0 v(xdut_b.vb)=0
.nodeset v(xdut_b.xcore.nva1)=0 v(xdut_b.xcore.nva2)=0 v(xdut_b.xcore.nva3)=0
.nodeset v(xdut_b.xcore.nvb1)=0 v(xdut_b.xcore.nvb2)=0 v(xdut_b.xcore.nvb3)=0
.option gminsteps=0

.save i(vvin_a) i(vpin_a) i(vvin_b) i(vpin_b) v(ibias_a) v(ibias_b) v(xdut_a.vddc) v(xdut_b.vddc)

.control
set num_threads=1

* A failed operating point would quietly become a transient one, so the currents come from the
* last microsecond of a transient instead.
tran 20n $&tstop
let from = $&tstop - 1u
meas tran ivin_a avg i(vvin_a) from=$&from to=$&tstop
meas tran ipin_a avg i(vpin_a) from=$&from to=$&tstop
meas tran ivin_b avg i(vvin_b) from=$&from to=$&tstop
meas tran ipin_b avg i(vpin_b) from=$&from to=$&tstop
meas tran vpin_a avg v(ibias_a) from=$&from to=$&tstop
meas tran vpin_b avg v(ibias_b) from=$&from to=$&tstop
meas tran vddc_a max v(xdut_a.vddc) from=$&from to=$&tstop
meas tran vddc_b max v(xdut_b.vddc) from=$&from to=$&tstop

* VIN sources deliver current out of their + node, so the macro's draw is -i(v); the pin current flows into the macro.
let ivin_logic_ua = -1e6*ivin_a
let ipin_logic_ua = 1e6*ipin_a
let ivin_nologic_ua = -1e6*ivin_b
let ipin_nologic_ua = 1e6*ipin_b
let total_logic_ua = ivin_logic_ua + ipin_logic_ua
let total_nologic_ua = ivin_nologic_ua + ipin_nologic_ua
let ivin_ua = total_logic_ua
if total_nologic_ua > total_logic_ua
  let ivin_ua = total_nologic_ua
end
print ivin_logic_ua ipin_logic_ua ivin_nologic_ua ipin_nologic_ua
print ivin_ua
print vpin_a vpin_b vddc_a vddc_b
rusage
.endc

.end
