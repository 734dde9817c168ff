* moolo model start: EN_CORE with the rail and IBIAS settled, growth of the tank and AMP_OK, at two codes
* (body of a deck; benches/model.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice
.include $ROOT/benches/model/rail.spice
.include $ROOT/benches/model/core.spice

.param ten=5n

* EN_CORE and VB_FAST as the sequencer gives them, VDDL levels through 50 ohm. VB_FAST stays high
* through CORE_START, longer than this run.
Ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddl})
Ren en_src en_core 50
Vfast fast_src 0 pwl(0 0 {ten} 0 {ten+200p} {vddl})
Rfast fast_src vb_fast 50

* The balanced tank needs a seed: 20 uA for 200 ps into the gates, a few mV, at the enable.
Ikick g1 g2 pulse(0 20u {ten+1n} 20p 20p 200p 1)

.control
set num_threads=1
set wr_singlescale
option interp
foreach code_now $&start_code_a $&start_code_b
  alterparam code = $code_now
  reset
  save v(g1) v(g2) v(en_core) v(amp_ok)
  tran 10p $&tstop 0 10p
  wrdata start_$code_now v(g1) v(g2) v(en_core) v(amp_ok)
  setplot const
  destroy tran1
end
rusage
.endc

.end
