* moolo pn rails: noise of VDDC and VB at the offset, LDO and bias block as they run after LO_READY
* (body of a deck; benches/pn.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice

* VIN through the feed, IBIAS from the chip's generator. VIN's AC value only names the
* input of the noise runs.
Vvin vin_src 0 dc {vdd} ac 1
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl}
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen

* sequencer outputs in READY: both fast paths open, so both filters are in
Ren_ldo vddl en_ldo 1k
Rref_fast ref_fast 0 1k
Ren_core vddl en_core 1k
Rvb_fast vb_fast 0 1k

Xshift_en en_ldo en_hv en_hvb vin vddl 0 moolo_lvlshift
Xshift_fast ref_fast fast_hv fast_hvb vin vddl 0 moolo_lvlshift
Xldo vin 0 ibias nbias en_hv en_hvb fast_hv fast_hvb vddc vddc moolo_ldo
Xbias vddc 0 nbias en_core vb_fast vb ndet moolo_bias

* The core, detector and buffers draw rload_current from VDDC, the mean of the nominal swing run.
Rload vddc 0 {vddc_core / rload_current}

* estimated wire loads, as in the analog netlist
Cw_vddc vddc 0 200f
Cw_vb vb 0 20f
Cw_nbias nbias 0 15f
Cw_ndet ndet 0 15f
Cw_en_hv en_hv 0 5f
Cw_fast_hv fast_hv 0 5f

.control
set num_threads=1
set filetype=binary
* KLU gives wrong .noise results, so the sparse solver stays in charge
option sparse
set sqrnoise
op
write rails_op.raw v(vddc) v(vb)

* Each noise run makes a spectral plot and an integrated one, so the spectra are noise1 and 3.
noise v(vddc) vvin lin 2 $&offset $&offset_above 1
setplot noise1
write rails_vddc.raw all
noise v(vb) vvin lin 2 $&offset $&offset_above 1
setplot noise3
write rails_vb.raw all
.endc

.end
