* moolo wake: cold start, steady LO, a 30 ns PD pulse and the restart, with the sequencer in Icarus
* (body of the deck; benches/wake.py puts the corner's models and cells in front of it)

.include $ROOT/spice/moolo_analog.spice
.include $ROOT/benches/common/sources.spice

.param tclk={1/16.368e6}
.param tclk0=10n
.param late=1n
.param tpd={tclk0 + tclk + late}
.param tsteady=1.3u
.param tpulse=30n
.param trelease={tclk0 + (floor((tpd + tsteady - tclk0)/tclk) + 1)*tclk + late}
.param tail=20n
.param tstop={trelease + 1.2u}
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

* Both PD releases come just after a REFCLK rising edge, the slowest phase for the synchroniser.
Vpd pd 0 pwl(0 {vddl} {tpd} {vddl} {tpd + 200p} 0 {trelease - tpulse} 0 {trelease - tpulse + 200p} {vddl}
+ {trelease} {vddl} {trelease + 200p} 0)

* code 128, VCTRL from the loop filter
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

* sequencer, sampled at one threshold so that no edge passes through U
Ain [refclk pd amp_ok] [d_refclk d_pd d_amp_ok] seq_in
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p)
Aseq [d_refclk d_pd d_amp_ok] [d_en_ldo d_ref_fast d_en_core d_vb_fast d_lo_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$SIGNOFF_DIR/moolo_seq_cosim.vvp"] delay=300p

* output drivers: VDDL CMOS with 150 ps edges behind 1 kohm
Aout [d_en_ldo d_ref_fast d_en_core d_vb_fast d_lo_ready] [en_ldo_drv ref_fast_drv en_core_drv vb_fast_drv lo_ready_drv] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=150p t_fall=150p)

* Vforce_ldo and Vforce_core stay at 0 V in the transient and hold both enables high for the settled point only.
Vforce_ldo en_ldo_set en_ldo_drv 0
Vforce_core en_core_set en_core_drv 0
Rdrive_ldo en_ldo_set en_ldo {rdrive}
Rdrive_fast ref_fast_drv ref_fast {rdrive}
Rdrive_core en_core_set en_core {rdrive}
Rdrive_vb vb_fast_drv vb_fast {rdrive}
Rdrive_ready lo_ready_drv lo_ready {rdrive}
Cready lo_ready 0 10f
Camp_ok amp_ok 0 5f

* The run ends a fixed time after the restart's LO_READY.
Vrestart restart 0 pwl(0 0 {trelease} 0 {trelease + 200p} 1)
Arestart [restart] [d_restart] restart_in
.model restart_in adc_bridge(in_low=0.5 in_high=0.5)
Aboth [d_lo_ready d_restart] d_both both
.model both d_and(rise_delay=1p fall_delay=1p input_load=1f)
Adone d_both d_done done_delay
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

* operating point: varactor, tank and LDO nodes start at their power-down values, the LDO's upper nodes at
* VIN (the kit's cosh overflows in source stepping otherwise)
.nodeset v(xdut.g1)=0 v(xdut.g2)=0 v(xdut.vb)=0 v(xdut.vddc)=0 v(xdut.nbias)=0
.nodeset v(xdut.xcore.nva1)=0 v(xdut.xcore.nva2)=0 v(xdut.xcore.nva3)=0
.nodeset v(xdut.xcore.nvb1)=0 v(xdut.xcore.nvb2)=0 v(xdut.xcore.nvb3)=0
.nodeset v(xdut.xldo.pgate)={vdd} v(xdut.xldo.nz)={vdd} v(xdut.xldo.pg)={vdd}
.nodeset v(xdut.xldo.pc)={vdd} v(xdut.xldo.pk)={vdd} v(xdut.xldo.py)={vdd}
.nodeset v(xdut.xldo.pz)={vdd} v(xdut.xldo.pb)={vdd} v(xdut.xldo.pt)={vdd}
.nodeset v(xdut.xldo.bc)={vdd} v(xdut.xldo.bm)={vdd - 0.5} v(xdut.xldo.nm)={vdd - 0.5}
.nodeset v(xdut.xldo.ncas)=0 v(xdut.xldo.ncd)=0 v(xdut.xldo.nx)=0 v(xdut.xldo.ny)=0 v(xdut.xldo.end)=0
.nodeset v(xdut.xldo.vrefr)=0 v(xdut.xldo.vbuf)=0 v(xdut.xldo.vref)=0 v(xdut.xldo.fb)=0
.nodeset v(xdut.xldo.bt)=0 v(xdut.xldo.d1)=0 v(xdut.xldo.d2)=0 v(xdut.xldo.bg)=0 v(xdut.xldo.bgd)=0
.nodeset v(xdut.xldo.ntail)=0 v(xdut.xldo.nt)=0
.option gminsteps=0

* A relative tolerance of 2e-3 takes 12 to 18 % off the run and moves the LO at LO_READY by
* under 30 kHz (ss_cold and ss_hot).
.option reltol=2e-3

.save v(refclk) v(pd) v(lo_ready) v(done) i(vvin)

* nets of every device, for the stress check
.include $ROOT/benches/common/top_saves.spice

.control
set num_threads=1
set filetype=binary

if $?wake_settled
  * settled values with both enables forced on, seeded from the end of the steady stretch by meas.wake
  alter vforce_ldo dc=$&vddl_v
  alter vforce_core dc=$&vddl_v
  op
  write wake_op.raw v(xdut.vddc) v(xdut.vb)
else
  stop when v(done) > 0.5
  tran 10p $&tstop 0 10p
  write wake.raw
  rusage
end
.endc

.end
