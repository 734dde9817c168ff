* moolo wake, shifter case: EN_LDO and REF_FAST shifted from VDDL 1.60 V to VIN 3.6 V, the weakest drive
* (body of the deck; benches/wake.py puts the corner's models and cells in front of it)

.include $ROOT/spice/moolo_analog.spice
.include $ROOT/benches/common/sources.spice

.param vin_high=3.6
.param vddl_low=1.6
.param ton=50n
.param tfast={3/16.368e6}
.param toff=450n
.param tstop=600n
.param rdrive=1k
.csparam tstop={tstop}

Vvin vin_src 0 {vin_high}
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl_low}
Vgen gen_sup 0 {vin_high}
Xgen ibias gen_sup moolo_ibias_gen

* EN_LDO and REF_FAST as the sequencer drives them, the core held off
Ven en_src 0 pwl(0 0 {ton} 0 {ton + 150p} {vddl_low} {toff} {vddl_low} {toff + 150p} 0)
Rden en_src en_ldo {rdrive}
Vfast fast_src 0 pwl(0 0 {ton} 0 {ton + 150p} {vddl_low} {ton + tfast} {vddl_low} {ton + tfast + 150p} 0)
Rdfast fast_src ref_fast {rdrive}
Rcore en_core 0 {rdrive}
Rvbf vb_fast 0 {rdrive}
Rcode7 code7 vddl {rdrive}
Vctrl vctrl 0 0.9

Xdut vin vddl 0 ibias en_ldo ref_fast en_core vb_fast vctrl
+ 0 0 0 0 0 0 0 code7 lo_ip lo_in lo_qp lo_qn amp_ok moolo_analog

* the core is off: tank and varactor nodes start at their power-down values (the kit's cosh overflows otherwise)
.nodeset v(xdut.g1)=0 v(xdut.g2)=0 v(xdut.vb)=0
.nodeset v(xdut.xcore.nva1)=0 v(xdut.xcore.nva2)=0 v(xdut.xcore.nva3)=0
.nodeset v(xdut.xcore.nvb1)=0 v(xdut.xcore.nvb2)=0 v(xdut.xcore.nvb3)=0
.option gminsteps=0

.control
set num_threads=1
save v(en_ldo) v(ref_fast) v(xdut.en_hv) v(xdut.en_hvb) v(xdut.fast_hv) v(xdut.fast_hvb) v(xdut.vddc)
tran 20p $&tstop 0 100p
set wr_singlescale
wrdata shifter.txt v(en_ldo) v(ref_fast) v(xdut.en_hv) v(xdut.en_hvb) v(xdut.fast_hv) v(xdut.fast_hvb) v(xdut.vddc)
rusage
.endc

.end
