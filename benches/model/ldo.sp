* moolo model ldo: settled VDDC over VIN and its rejection at 1 MHz under the load of the core and LO buffers, then the start from power-down
* (body of a deck; benches/model.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice

.param edge=200p
.param t_fast={3/16.368e6}

* VIN through the feed, IBIAS from the chip's generator
Vvin vin_src 0 dc {vdd} ac 1
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl}
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen

* AC current into IBIAS, off until the run through the reference filter
Iref_ac 0 ibias dc 0 ac 0

* The DC values hold the LDO enabled for the operating point, the sweep and the AC run; the PWL
* waves wake it from power-down in the transient, REF_FAST for three cycles as the sequencer gives it.
Ven en_src 0 dc {vddl} pwl(0 0 {t_en} 0 {t_en+edge} {vddl})
Ren en_src en_ldo 50
Vfast fast_src 0 dc 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddl} {t_en+t_fast} {vddl} {t_en+t_fast+edge} 0)
Rfast fast_src ref_fast 50

Xshift_en en_ldo en_hv en_hvb vin vddl 0 moolo_lvlshift
Xshift_fast ref_fast fast_hv fast_hvb vin vddl 0 moolo_lvlshift
Xldo vin 0 ibias nbias en_hv en_hvb fast_hv fast_hvb vddc vddc moolo_ldo

* NBIAS gate load of the bias block
Xnload 0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Rload draws the current of the running core and LO buffers, as the tank runs measured it. The
* start sees the bias block and the detector idle (0.3 mA), as before EN_CORE.
Rload vddc 0 {vddc_core/i_load}

* wire loads as in the analog netlist
Cw_vddc vddc 0 200f
Cw_nbias nbias 0 15f
Cw_en_hv en_hv 0 5f
Cw_fast_hv fast_hv 0 5f

.control
set num_threads=1
set wr_singlescale
set filetype=binary

* every net at the corner's VIN, the seeds of the reference run's operating point
op
write ldo_op.raw all
destroy all

dc vvin $&vin_low $&vin_high $&vin_step
wrdata ldo_line v(vddc)
destroy all

ac dec 20 1k 100meg
wrdata ldo_ac vr(vddc) vi(vddc)
destroy all

* the reference filter, with REF_FAST low
alter @vvin[acmag]=0
alter @iref_ac[acmag]=1
ac dec 10 10 10meg
wrdata ldo_vref vr(xldo.vref) vi(xldo.vref) vr(xldo.vbuf) vi(xldo.vbuf)
destroy all

alter rload resistance=6k
op
let vddc_idle = v(vddc)
echo "vddc_idle = $&vddc_idle"
destroy all

tran 1n $&tstop 0 1n
wrdata ldo_start v(en_ldo) v(ref_fast) v(vddc)
rusage
.endc

.end
