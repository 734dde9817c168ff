* moolo model lo: the transistors' LO at code 128 and VCTRL 0.9 V, the core and LO buffers on the LDO from VIN, the reference for the model
* (body of a deck; benches/model.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice
.include $ROOT/benches/model/core.spice

* VIN through the feed, IBIAS from the chip's generator
Vvin vin_src 0 {vdd}
Xfeed vin_src vin moolo_vin_feed
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen

* sequencer outputs in READY, VDDL levels through 1 kohm
Ren_ldo vddl en_ldo 1k
Rref_fast ref_fast 0 1k
Ren_core vddl en_core 1k
Rvb_fast vb_fast 0 1k

Xshift_en en_ldo en_hv en_hvb vin vddl 0 moolo_lvlshift
Xshift_fast ref_fast fast_hv fast_hvb vin vddl 0 moolo_lvlshift
Xldo vin 0 ibias nbias en_hv en_hvb fast_hv fast_hvb vddc vddc moolo_ldo
Cw_en_hv en_hv 0 5f
Cw_fast_hv fast_hv 0 5f

* The operating point is balanced: a 100 ps current pulse into the gates starts the tank.
Ikick g1 g2 pulse(0 1m 100p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
option interp
save v(g1) v(g2) v(ip) v(in) v(vddc)
tran 10p $&tstop 0 10p
wrdata lo v(g1) v(g2) v(ip) v(in) v(vddc)
rusage
.endc

.end
