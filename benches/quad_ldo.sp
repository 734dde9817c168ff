moolo quad_ldo: quadrature and duty of the four LO outputs with VDDC and NBIAS from the LDO, at ss_hot's code nearest 1575.42 MHz

.include benches/common/sources.spice

* VIN through the feed, IBIAS from the chip's generator
Vvin vin_src 0 {vdd}
Xfeed vin_src vin moolo_vin_feed
Vvddl vddl 0 {vddl}
Vgen gen_sup 0 {vdd}
Xgen ibias gen_sup moolo_ibias_gen

* regulator enabled and settled, REF_FAST low
Vldo en_ldo_src 0 {vddl}
Rldo en_ldo_src en_ldo 1k
Vref_fast ref_fast_src 0 0
Rref_fast ref_fast_src ref_fast 1k
Xshift_en en_ldo en_hv en_hvb vin vddl 0 moolo_lvlshift
Xshift_fast ref_fast fast_hv fast_hvb vin vddl 0 moolo_lvlshift
Xldo vin 0 ibias nbias en_hv en_hvb fast_hv fast_hvb vddc_ldo vddc moolo_ldo
Cw_nbias nbias 0 15f
Cw_en_hv en_hv 0 5f
Cw_fast_hv fast_hv 0 5f

* The ammeter sits between the pass device and the rail, so the LDO still senses the rail itself.
Vsup vddc vddc_ldo 0
Cw_vddc vddc 0 200f

* Newton from scratch throws the free rail far enough to overflow the varactors' cosh, so the
* operating point is seeded from a settled first run (seeded_op). The seeded point leaves the
* tank balanced, and a short pulse between the gates starts it near its final swing.
.param seeded_op=1
.param kick=0
Ikick g1 g2 pulse(0 2.5m 0.2n 20p 20p 120p 1)

* The code is fixed at the nearest to 1575.42 MHz at ss_hot, where the rows judge this bench,
* as found by the search of the nominal run. A sample's own nearest code is at most a few codes
* away, which moves its duty by under 0.02 %; meas.quad fails a run whose LO is over 1 % off.
.param search=0
.param code=76

* The bank's nets follow the code, so they are seeded from it here rather than from the first
* run; a search (search=1) that moves the code then still starts near its operating point.
.nodeset v(xcore.nb0)={1.8*(1-code_bit0)} v(xcore.nb1)={1.8*(1-code_bit1)}
.nodeset v(xcore.nb2)={1.8*(1-code_bit2)} v(xcore.nb3)={1.8*(1-code_bit3)}
.nodeset v(xcore.nb4)={1.8*(1-code_bit4)} v(xcore.nb5)={1.8*(1-code_bit5)}
.nodeset v(xcore.nb6)={1.8*(1-code_bit6)} v(xcore.nb7)={1.8*(1-code_bit7)}
.nodeset v(xcore.sw0)={1.8*code_bit0} v(xcore.sw1)={1.8*code_bit1}
.nodeset v(xcore.sw2)={1.8*code_bit2} v(xcore.sw3)={1.8*code_bit3}
.nodeset v(xcore.sw4)={1.8*code_bit4} v(xcore.sw5)={1.8*code_bit5}
.nodeset v(xcore.sw6)={1.8*code_bit6} v(xcore.sw7)={1.8*code_bit7}
.nodeset v(xcore.xa0)={1.137*(1-code_bit0)} v(xcore.xa1)={1.137*(1-code_bit1)}
.nodeset v(xcore.xa2)={1.137*(1-code_bit2)} v(xcore.xa3)={1.137*(1-code_bit3)}
.nodeset v(xcore.xa4)={1.137*(1-code_bit4)} v(xcore.xa5)={1.137*(1-code_bit5)}
.nodeset v(xcore.xa6)={1.137*(1-code_bit6)} v(xcore.xa7)={1.137*(1-code_bit7)}
.nodeset v(xcore.xb0)={1.137*(1-code_bit0)} v(xcore.xb1)={1.137*(1-code_bit1)}
.nodeset v(xcore.xb2)={1.137*(1-code_bit2)} v(xcore.xb3)={1.137*(1-code_bit3)}
.nodeset v(xcore.xb4)={1.137*(1-code_bit4)} v(xcore.xb5)={1.137*(1-code_bit5)}
.nodeset v(xcore.xb6)={1.137*(1-code_bit6)} v(xcore.xb7)={1.137*(1-code_bit7)}
.nodeset v(code0_src)={vddl*code_bit0} v(code0)={vddl*code_bit0}
.nodeset v(code1_src)={vddl*code_bit1} v(code1)={vddl*code_bit1}
.nodeset v(code2_src)={vddl*code_bit2} v(code2)={vddl*code_bit2}
.nodeset v(code3_src)={vddl*code_bit3} v(code3)={vddl*code_bit3}
.nodeset v(code4_src)={vddl*code_bit4} v(code4)={vddl*code_bit4}
.nodeset v(code5_src)={vddl*code_bit5} v(code5)={vddl*code_bit5}
.nodeset v(code6_src)={vddl*code_bit6} v(code6)={vddl*code_bit6}
.nodeset v(code7_src)={vddl*code_bit7} v(code7)={vddl*code_bit7}

* amplitude detector on the tank, as in the macro
Xdetect vddc vddl 0 en_core g1 g2 ndet amp_ok moolo_detect
Camp_ok amp_ok 0 5f

.include benches/common/quad_bench.spice

.end
