* moolo wake, shifter case: EN_LDO and REF_FAST shifted from VDDL to VIN, and the LDO's start with the core off
* (body of the deck; benches/wake.py puts the corner's models and cells and the supplies vin_case and vddl_case in
* front of it: 3.6 V and 1.60 V, the shifters' weakest drive, or the corner's own at the crossings)

.include $ROOT/spice/moolo_analog.spice
.include $ROOT/benches/common/sources.spice

.param ton=50n
.param tfast={3/16.368e6}
.param toff=450n
.param tstop=600n
.param rdrive=1k
.csparam tstop={tstop}

Vvin vin_src 0 {vin_case}
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl_case}
Vgen gen_sup 0 {vin_case}
Xgen ibias gen_sup moolo_ibias_gen

* EN_LDO and REF_FAST as the sequencer drives them, the core held off
Ven en_src 0 pwl(0 0 {ton} 0 {ton + 150p} {vddl_case} {toff} {vddl_case} {toff + 150p} 0)
Rden en_src en_ldo {rdrive}
Vfast fast_src 0 pwl(0 0 {ton} 0 {ton + 150p} {vddl_case} {ton + tfast} {vddl_case} {ton + tfast + 150p} 0)
Rdfast fast_src ref_fast {rdrive}
Rcore en_core 0 {rdrive}
Rvbf vb_fast 0 {rdrive}
Rcode7 code7 vddl {rdrive}
Vctrl vctrl 0 0.9

Xdut vin vddl 0 ibias en_ldo ref_fast en_core vb_fast vctrl
+ 0 0 0 0 0 0 0 code7 lo_ip lo_in lo_qp lo_qn amp_ok moolo_analog

* power-down operating point
* Tank, varactor and LDO nodes are seeded at their power-down values, the LDO's upper nodes at VIN. Without
* them Newton failed at some crossings, and source stepping then overflowed the varactor model's cosh.
.nodeset v(xdut.g1)=0 v(xdut.g2)=0 v(xdut.vb)=0 v(xdut.vddc)=0 v(xdut.nbias)=0
.nodeset v(xdut.xcore.nva1)=0 v(xdut.xcore.nva2)=0 v(xdut.xcore.nva3)=0
.nodeset v(xdut.xcore.nvb1)=0 v(xdut.xcore.nvb2)=0 v(xdut.xcore.nvb3)=0
.nodeset v(xdut.xldo.pgate)={vin_case} v(xdut.xldo.nz)={vin_case} v(xdut.xldo.pg)={vin_case}
.nodeset v(xdut.xldo.pc)={vin_case} v(xdut.xldo.pk)={vin_case} v(xdut.xldo.py)={vin_case}
.nodeset v(xdut.xldo.pz)={vin_case} v(xdut.xldo.pb)={vin_case} v(xdut.xldo.pt)={vin_case}
.nodeset v(xdut.xldo.bc)={vin_case} v(xdut.xldo.bm)={vin_case - 0.5} v(xdut.xldo.nm)={vin_case - 0.5}
.nodeset v(xdut.xldo.ncas)=0 v(xdut.xldo.ncd)=0 v(xdut.xldo.nx)=0 v(xdut.xldo.ny)=0 v(xdut.xldo.end)=0
.nodeset v(xdut.xldo.vrefr)=0 v(xdut.xldo.vbuf)=0 v(xdut.xldo.vref)=0 v(xdut.xldo.fb)=0
.nodeset v(xdut.xldo.bt)=0 v(xdut.xldo.d1)=0 v(xdut.xldo.d2)=0 v(xdut.xldo.bg)=0 v(xdut.xldo.bgd)=0
.nodeset v(xdut.xldo.ntail)=0 v(xdut.xldo.nt)=0
.option gminsteps=0

.save v(en_ldo) v(ref_fast) v(xdut.en_hv) v(xdut.en_hvb) v(xdut.fast_hv) v(xdut.fast_hvb) v(xdut.vddc)

* nets of every device, for the stress check over the LDO's start
.include $ROOT/benches/common/top_saves.spice

.control
set num_threads=1
set filetype=binary
tran 20p $&tstop 0 100p
write shifter.raw
set wr_singlescale
wrdata shifter.txt v(en_ldo) v(ref_fast) v(xdut.en_hv) v(xdut.en_hvb) v(xdut.fast_hv) v(xdut.fast_hvb) v(xdut.vddc)
rusage
.endc

.end
