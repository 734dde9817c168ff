moolo top: whole macro with the sequencer in Icarus, from power-down to a steady LO

.include spice/moolo_analog.spice
.include benches/common/sources.spice

.param tclk={1/16.368e6}
.param tclk0=10n
.param tpd={tclk0 + 0.75*tclk}
.param tstop={tpd + 1.2u}
.param tail=16n
.param rdrive=1k
.csparam vddl_v={vddl}
.csparam tstop={tstop}

* supplies, bias generator and reference clock
Vvin vin_src 0 {vdd}
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl}
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen
Xclk refclk vddl moolo_refclk delay={tclk0}

* PD falls a quarter REFCLK period before a rising edge
Vpd pd 0 pwl(0 {vddl} {tpd} {vddl} {tpd + 200p} 0)

* code 128 and VCTRL from the loop filter
Vcode_hi code_hi 0 {vddl}
Rcode0 code0 0 {rdrive}
Rcode1 code1 0 {rdrive}
Rcode2 code2 0 {rdrive}
Rcode3 code3 0 {rdrive}
Rcode4 code4 0 {rdrive}
Rcode5 code5 0 {rdrive}
Rcode6 code6 0 {rdrive}
Rcode7 code7 code_hi {rdrive}
Vctrl vctrl_src 0 0.9
Rctrl vctrl_src vctrl 1k

* sequencer: REFCLK, PD and AMP_OK sampled at one threshold, so no edge passes through U
Ain [refclk pd amp_ok] [d_refclk d_pd d_amp_ok] seq_in
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p)
Aseq [d_refclk d_pd d_amp_ok] [d_en_ldo d_ref_fast d_en_core d_vb_fast d_lo_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/moolo_seq_cosim.vvp"] delay=300p

* Output drivers: a VDDL CMOS level with 150 ps edges behind 1 kohm, about a small standard-cell buffer.
Aout [d_en_ldo d_ref_fast d_en_core d_vb_fast d_lo_ready] [en_ldo_drv ref_fast_drv en_core_drv vb_fast_drv lo_ready_drv] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=150p t_fall=150p)

* Vforce_ldo and Vforce_core stay at 0 V in the transient. They hold both enables high for
* the settled operating point only.
Vforce_ldo en_ldo_set en_ldo_drv 0
Vforce_core en_core_set en_core_drv 0
Rdrive_ldo en_ldo_set en_ldo {rdrive}
Rdrive_fast ref_fast_drv ref_fast {rdrive}
Rdrive_core en_core_set en_core {rdrive}
Rdrive_vb vb_fast_drv vb_fast {rdrive}
Rdrive_ready lo_ready_drv lo_ready {rdrive}
Cready lo_ready 0 10f
Camp_ok amp_ok 0 5f

* The run ends a fixed time after LO_READY: a delayed copy of it stops the transient.
Adone d_lo_ready d_done done_delay
.model done_delay d_buffer(rise_delay={tail} fall_delay={tail} input_load=1f)
Adone_out [d_done] [done] done_out
.model done_out dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=100p t_fall=100p)

Xdut vin vddl 0 ibias en_ldo ref_fast en_core vb_fast vctrl
+ code0 code1 code2 code3 code4 code5 code6 code7 lo_ip lo_in lo_qp lo_qn amp_ok moolo_analog

* mixer switch gate and wire on each LO output
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwire_ip lo_ip 0 15f
Cwire_in lo_in 0 15f
Cwire_qp lo_qp 0 15f
Cwire_qn lo_qn 0 15f

* operating point
* A first Newton step from zero once threw the varactor nodes far enough for the kit model's
* log(cosh()) to overflow, and gmin stepping did the same. We start the varactor and tank nodes
* near their power-down values and go from there by source stepping instead.
.nodeset v(xdut.g1)=0 v(xdut.g2)=0 v(xdut.vb)=0 v(xdut.vddc)=0 v(xdut.nbias)=0
.nodeset v(xdut.xldo.pgate)={vdd} v(xdut.xldo.nz)={vdd} v(xdut.xldo.pg)={vdd}
.nodeset v(xdut.xldo.pc)={vdd} v(xdut.xldo.pk)={vdd} v(xdut.xldo.py)={vdd}
.nodeset v(xdut.xldo.pz)={vdd} v(xdut.xldo.pb)={vdd} v(xdut.xldo.pt)={vdd}
.nodeset v(xdut.xldo.bc)={vdd} v(xdut.xldo.bm)={vdd - 0.5} v(xdut.xldo.nm)={vdd - 0.5}
.nodeset v(xdut.xldo.ncas)=0 v(xdut.xldo.ncd)=0 v(xdut.xldo.nx)=0 v(xdut.xldo.ny)=0 v(xdut.xldo.end)=0
.nodeset v(xdut.xldo.vrefr)=0 v(xdut.xldo.vbuf)=0 v(xdut.xldo.vref)=0 v(xdut.xldo.fb)=0
.nodeset v(xdut.xldo.bt)=0 v(xdut.xldo.d1)=0 v(xdut.xldo.d2)=0 v(xdut.xldo.bg)=0 v(xdut.xldo.bgd)=0
.nodeset v(xdut.xldo.ntail)=0 v(xdut.xldo.nt)=0
.nodeset v(xdut.xcore.nva1)=0 v(xdut.xcore.nva2)=0 v(xdut.xcore.nva3)=0
.nodeset v(xdut.xcore.nvb1)=0 v(xdut.xcore.nvb2)=0 v(xdut.xcore.nvb3)=0
.option gminsteps=0

* nets for the figures
.save v(refclk) v(pd) v(lo_ready) v(done) i(vvin)

* nets of every device, for the stress check (make saves renews the file)
.include benches/common/top_saves.spice

.control
set num_threads=1
set filetype=binary

if $?top_settled
  * Settled values, with both enables forced on. meas.top runs this part in a second ngspice,
  * because Icarus runs only once in a process. Newton from scratch overflows the varactor
  * model's cosh, so meas.top seeds every net with a .nodeset from the end of the run.
  alter vforce_ldo dc=$&vddl_v
  alter vforce_core dc=$&vddl_v
  op
  write top_op.raw v(xdut.vddc) v(xdut.vb)
else
  * from power-down through LO_READY and the tail; tstop only ends a run whose LO_READY never comes
  stop when v(done) > 0.5
  tran 10p $&tstop 0 10p
  write top.raw
  rusage time
end
.endc

.end
