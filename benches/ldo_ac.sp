moolo ldo_ac: LDO loop gain at SENSE, with a load current and with the core as the load

.include benches/common/sources.spice

.param iload=0
.param ramp=20n
.param t_en=300n
.param t_fast={3/16.368e6}
.param t_core={4/16.368e6}
.param t_vb={2/16.368e6}
.param edge=200p
.param t_settle=1u
.param t_keep={t_settle-2n}
.csparam t_settle={t_settle}
.csparam t_keep={t_keep}

* The loop is opened between VDDC and SENSE, the top of the feedback divider. Middlebrook's
* double injection keeps both sides loaded: a series voltage in one run, a shunt current in the
* other, each 0 V or 0 A at DC. meas.loop combines the two ratios into the loop gain.

* Sources: the DC value holds the circuit enabled for the operating point and the AC runs,
* the PWL wave wakes it from zero for the settling run, as the sequencer does.
Vsup_load sup_load 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vsup_core sup_core 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vgen gen 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vvddl vddl 0 dc {vddl} pwl(0 0 {ramp} {vddl})
Vctrl vctrl_src 0 dc 0.9 pwl(0 0 {ramp} 0.9)
Ven en 0 dc {vdd} pwl(0 0 {t_en} 0 {t_en+edge} {vdd})
Venb enb 0 dc 0 pwl(0 0 {ramp} {vdd} {t_en} {vdd} {t_en+edge} 0)
Vfast fast 0 dc 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_en+t_fast} {vdd} {t_en+t_fast+edge} 0)
Vfastb fastb 0 dc {vdd} pwl(0 0 {ramp} {vdd} {t_en} {vdd} {t_en+edge} 0 {t_en+t_fast} 0 {t_en+t_fast+edge} {vdd})
Ven_core en_core 0 dc {vddl} pwl(0 0 {t_en+t_core} 0 {t_en+t_core+edge} {vddl})
Vvb_fast vb_fast 0 dc 0 pwl(0 0 {t_en+t_core} 0 {t_en+t_core+edge} {vddl} {t_en+t_core+t_vb} {vddl} {t_en+t_core+t_vb+edge} 0)

* LDO alone, a DC current sink on VDDC
Xfeed_load sup_load vin_load moolo_vin_feed
Xgen_load ibias_load gen moolo_ibias_gen
Xldo_load vin_load 0 ibias_load nbias_load en enb fast fastb vddc_load sense_load moolo_ldo
Xnbias_load 0 nbias_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_vddc_load vddc_load 0 200f
Cw_nbias_load nbias_load 0 15f
Iload vddc_load 0 dc {iload} pwl(0 0 {t_en+t_core} 0 {t_en+t_core+50n} {iload})
Vinj_load sense_load vddc_load dc 0 ac 0
Iinj_load 0 vddc_load dc 0 ac 0

* LDO with the blocks it feeds in the macro, code 128, VCTRL mid-range
Xfeed_core sup_core vin_core moolo_vin_feed
Xgen_core ibias_core gen moolo_ibias_gen
Rctrl vctrl_src vctrl 1k
Xldo_core vin_core 0 ibias_core nbias en enb fast fastb vddc sense moolo_ldo
Vinj_core sense vddc dc 0 ac 0
Iinj_core 0 vddc dc 0 ac 0

Xbias vddc 0 nbias en_core vb_fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl 0 0 0 0 0 0 0 vddl moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr
Xbuf vddc 0 en_core ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf
Xdetect vddc vddl 0 en_core g1 g2 ndet amp_ok moolo_detect

* The quiet core is an unstable balance that numerical noise breaks within a few hundred
* nanoseconds, so these ties hold each differential pair together in the settling run. They carry
* no current at the balanced operating point, and the loop branch opens them all the same.
Rtie_g g1 g2 1
Rtie_d d1 d2 1
Rtie_t t1 t2 1
Rtie_i ip in 1
Rtie_q qp qn 1

* mixer switch gates and wires on the LO outputs
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwire_ip lo_ip 0 15f
Cwire_in lo_in 0 15f
Cwire_qp lo_qp 0 15f
Cwire_qn lo_qn 0 15f
Camp_ok amp_ok 0 5f

* wire loads as in the analog netlist
Cw_vddc vddc 0 200f
Cw_vb vb 0 20f
Cw_nbias nbias 0 15f
Cw_ndet ndet 0 15f
Cw_ip ip 0 10f
Cw_in in 0 10f
Cw_qp qp 0 10f
Cw_qn qn 0 10f

* operating point
* Direct Newton fails on the LDO, and the gmin or source stepping that follows throws VDDC far
* enough for the varactor model's log(cosh()) to overflow. So the deck first wakes the circuit
* from zero, as the sequencer does, and writes the last nanoseconds of that run. meas.loop then
* seeds every net with a .nodeset from it and runs the loop branch below in a second ngspice.
.option gminsteps=0 srcsteps=0

.control
set num_threads=1

if $?loop_seeded
  foreach tie g d t i q
    alter rtie_$tie resistance=1e15
  end
  op
  print v(vddc_load) v(vddc) i(vsup_core) v(vb)

  * voltage injection
  alter @vinj_load[acmag]=1
  alter @vinj_core[acmag]=1
  ac dec 20 10 10g
  let tv_load = -v(vddc_load)/v(sense_load)
  let tv_core = -v(vddc)/v(sense)
  let tv_load_re = real(tv_load)
  let tv_load_im = imag(tv_load)
  let tv_core_re = real(tv_core)
  let tv_core_im = imag(tv_core)

  * current injection into VDDC; i(vinj) runs from SENSE to VDDC, so -i(vinj) is the divider's share
  alter @vinj_load[acmag]=0
  alter @vinj_core[acmag]=0
  alter @iinj_load[acmag]=1
  alter @iinj_core[acmag]=1
  ac dec 20 10 10g
  let ti_load = (1 + i(vinj_load))/(-i(vinj_load))
  let ti_core = (1 + i(vinj_core))/(-i(vinj_core))
  let ti_load_re = real(ti_load)
  let ti_load_im = imag(ti_load)
  let ti_core_re = real(ti_core)
  let ti_core_im = imag(ti_core)
  let tv_load_re = ac1.tv_load_re
  let tv_load_im = ac1.tv_load_im
  let tv_core_re = ac1.tv_core_re
  let tv_core_im = ac1.tv_core_im

  set wr_singlescale
  set wr_vecnames
  wrdata loop_load.txt tv_load_re tv_load_im ti_load_re ti_load_im
  wrdata loop_core.txt tv_core_re tv_core_im ti_core_re ti_core_im
else
  * The step limit is given, because ngspice would otherwise cap the step at a fiftieth of the
  * kept 2 ns (40 ps) through the whole microsecond.
  tran 5n $&t_settle $&t_keep 1n uic
  write settle.raw
end
rusage
.endc

.end
