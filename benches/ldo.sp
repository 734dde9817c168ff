moolo ldo: regulator and its enable shifters from power-down, start-up with REF_FAST, load step

.include benches/common/sources.spice

.param refclk=16.368e6
.param t_en=300n
.param t_fast={3/refclk}
.param t_step={4/refclk}
.param t_ramp=100n
.param t_stop=32u
.param edge=200p
.csparam t_en={t_en}
.csparam t_fast={t_fast}
.csparam t_step={t_step}
.csparam t_stop={t_stop}

* Trapezoidal integration rings from point to point on the feed inductor, so we use Gear.
.option method=gear reltol=1e-4

* VIN through the feed, IBIAS from the chip's generator
Vsup vin_src 0 {vdd}
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl}
Vgen gen_sup 0 {vdd}
Xgen gen_out gen_sup moolo_ibias_gen
Vpin gen_out ibias 0

* sequencer enables on VDDL
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddl})
Ren en_src en_ldo 50
Vfast fast_src 0 pwl(0 0 {t_en} 0 {t_en+edge} {vddl} {t_en+t_fast} {vddl} {t_en+t_fast+edge} 0)
Rfast fast_src ref_fast 50

Xshift_en en_ldo en_hv en_hvb vin vddl 0 moolo_lvlshift
Xshift_fast ref_fast fast_hv fast_hvb vin vddl 0 moolo_lvlshift
Xldo vin 0 ibias nbias en_hv en_hvb fast_hv fast_hvb vddc vddc moolo_ldo

* wire loads as in the analog netlist
Cw_vddc vddc 0 200f
Cw_nbias nbias 0 15f
Cw_en_hv en_hv 0 5f
Cw_fast_hv fast_hv 0 5f

* NBIAS gate load of the bias block
Xnload 0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* core rail load: bias and detector idle (0.3 mA), then core, buffers and bias at EN_CORE (6.5 mA
* at tt). A source-degenerated kit nfet with a ramped gate draws a nearly linear 100 ns current ramp.
Rbase vddc 0 6k
Vload load_gate 0 pwl(0 0 {t_en+t_step} 0 {t_en+t_step+1n} 0.4 {t_en+t_step+t_ramp} 1.8)
Xload vddc load_gate load_src 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
Rload load_src 0 100

.control
set num_threads=1
save v(vddc) v(xldo.vref) v(ibias) i(vsup) i(vpin) v(load_src)
tran 10n $&t_stop

* power-down, before EN_LDO
let pd_from = 20n
let pd_to = t_en - 20n
meas tran ivin_pd avg i(vsup) from=$&pd_from to=$&pd_to
meas tran ibias_pd avg i(vpin) from=$&pd_from to=$&pd_to
meas tran ibias_pd_v avg v(ibias) from=$&pd_from to=$&pd_to
let ivin_pd_ua = -1e6*ivin_pd
let ibias_pd_ua = 1e6*ibias_pd

* settled values over the last microsecond
let set_from = t_stop - 1u
meas tran vddc_settled_v avg v(vddc) from=$&set_from to=$&t_stop
meas tran vref_v avg v(xldo.vref) from=$&set_from to=$&t_stop
meas tran ivin_on avg i(vsup) from=$&set_from to=$&t_stop
let ivin_on_ma = -1e3*ivin_on
let iload = v(load_src)/100 + v(vddc)/6k
meas tran iload_on avg iload from=$&set_from to=$&t_stop
let ildo_ua = 1e6*(-ivin_on - iload_on)

* REF_FAST end
let fast_end = t_en + t_fast
meas tran vddc_fast_end_v find v(vddc) at=$&fast_end
meas tran vref_fast_end find v(xldo.vref) at=$&fast_end
let vddc_drift_mv = 1e3*(vddc_settled_v - vddc_fast_end_v)
let vref_drift_mv = 1e3*(vref_v - vref_fast_end)

* start: last sample outside 1 % of the settled value, before the load step if the rail was in by then
let step_at = t_en + t_step
let outside = abs(v(vddc) - vddc_settled_v) ge 0.01*vddc_settled_v
let t_out_pre = vecmax(time*outside*(time lt step_at))
let t_out_all = vecmax(time*outside)
meas tran vddc_at_step find v(vddc) at=$&step_at
let t_out = t_out_pre
if abs(vddc_at_step - vddc_settled_v) ge 0.01*vddc_settled_v
  let t_out = t_out_all
end
let t_start_ns = 1e9*(t_out - t_en)

* load step
let step_to = step_at + 3u
meas tran vddc_min_step_v min v(vddc) from=$&step_at to=$&step_to
meas tran vddc_max_v max v(vddc) from=$&t_en to=$&t_stop
let step_settle_ns = 1e9*(t_out_all - step_at)
if step_settle_ns lt 0
  let step_settle_ns = 0
end
meas tran iload_pre find iload at=$&step_at
meas tran iload_post find iload at=$&step_to
let iload_pre_ma = 1e3*iload_pre
let iload_post_ma = 1e3*iload_post
let i10 = iload_pre + 0.1*(iload_post - iload_pre)
let i90 = iload_pre + 0.9*(iload_post - iload_pre)
meas tran t10 when iload=$&i10 rise=1 from=$&step_at
meas tran t90 when iload=$&i90 rise=1 from=$&step_at
let step_rise_ns = 1e9*(t90 - t10)

echo "ivin_pd_ua = $&ivin_pd_ua"
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "ibias_pd_v = $&ibias_pd_v"
echo "vref_v = $&vref_v"
echo "vddc_fast_end_v = $&vddc_fast_end_v"
echo "vddc_settled_v = $&vddc_settled_v"
echo "vddc_drift_mv = $&vddc_drift_mv"
echo "vref_drift_mv = $&vref_drift_mv"
echo "t_start_ns = $&t_start_ns"
echo "vddc_min_step_v = $&vddc_min_step_v"
echo "step_settle_ns = $&step_settle_ns"
echo "vddc_max_v = $&vddc_max_v"
echo "iload_pre_ma = $&iload_pre_ma"
echo "iload_post_ma = $&iload_post_ma"
echo "ivin_on_ma = $&ivin_on_ma"
echo "ildo_ua = $&ildo_ua"
echo "step_rise_ns = $&step_rise_ns"
rusage totalcputime
.endc

.end
