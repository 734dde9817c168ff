moolo detect: tank amplitude detector, start, hysteresis and restart after a short disable

.include benches/common/sources.spice

.param vddc=1.8
.param vb=0.65
.param amp=0.3
.param ftank=3.15e9
.param rtank=200
.param tgrow=100n
.param slow_hi=0.2
.param slow_lo=0.04
.csparam amp={amp}
.csparam tgrow={tgrow}
.csparam vddl={vddl}

* core rail comes up before the enable, as from the LDO
Vvddc vddc_src 0 pwl(0 0 1n 0 3n {vddc})
Rvddc vddc_src vddc 0.5

* enable: first start at 10 ns, a 30 ns disable at 700 ns
Ven en_src 0 pwl(0 0 10n 0 10.2n {vddl} 700n {vddl} 700.2n 0 730n 0 730.2n {vddl})
Ren en_src en 50

* bias block stand-in: IBIAS into a unit diode, held at 0 V while the core is disabled
Vgen gen_sup 0 {vdd}
Xgen ndet gen_sup moolo_ibias_gen
Xdiode ndet ndet 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Xoff ndet enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
Benb enb 0 v={vddc}*(1 - v(en)/{vddl})

* tank envelope: growth after each enable, slow ramps (0.8 mV/ns) down and up through the
* threshold, then a collapse 5 ns into the disable
Venv env 0 pwl(0 0 10n 0 {10n+tgrow} {amp} 150n {amp} 160n {slow_hi} 360n {slow_lo} 370n {slow_lo}
+ 570n {slow_hi} 580n {amp} 705n {amp} 706n 0 730n 0 {730n+tgrow} {amp} 900n {amp})
Btank1 t1 0 v={vb} + v(env)*sin(2*pi*{ftank}*time)
Btank2 t2 0 v={vb} - v(env)*sin(2*pi*{ftank}*time)
Rtank1 t1 g1 {rtank}
Rtank2 t2 g2 {rtank}

Xdet vddc vddl 0 en g1 g2 ndet amp_ok moolo_detect
Vvddl vddl 0 {vddl}

.control
set num_threads=1
save v(amp_ok) v(env) v(xdet.hold) v(xdet.ref) v(en) i(vvddc)
tran 10p 900n 0 10p

let half = 0.5*vddl

* hysteresis from the slow ramps
meas tran t_release when v(amp_ok)=$&half fall=1 td=150n
meas tran t_trip when v(amp_ok)=$&half rise=1 td=365n
meas tran release_amp_v find v(env) at=t_release
meas tran trip_amp_v find v(env) at=t_trip

* response from the threshold crossing on a 100 ns growth
meas tran t_first when v(amp_ok)=$&half rise=1 td=10n
meas tran t_again when v(amp_ok)=$&half rise=1 td=730n
let t_amp_ok_ns = 1e9*(t_first - 10n - tgrow*trip_amp_v/amp)
let t_restart_ns = 1e9*(t_again - 730n - tgrow*trip_amp_v/amp)

* disable: hold node cleared and AMP_OK low
meas tran hold_en_low_v find v(xdet.hold) at=729n
meas tran ref_en_low_v find v(xdet.ref) at=729n
meas tran amp_ok_en_low_v max v(amp_ok) from=701n to=730n
meas tran amp_ok_cold_v max v(amp_ok) from=0 to=10n

* AMP_OK against the VDDL logic's rails over the whole run, disable included
meas tran amp_ok_max max v(amp_ok) from=0 to=900n
meas tran amp_ok_min min v(amp_ok) from=0 to=900n
let amp_ok_peak_pct = 100*amp_ok_max/vddl
let amp_ok_low_mv = 1e3*amp_ok_min

* supply current
meas tran ion avg i(vvddc) from=120n to=150n
meas tran ioff avg i(vvddc) from=5n to=10n
let ivddc_ua = -1e6*ion
let ivddc_off_ua = -1e6*ioff

echo "t_amp_ok_ns = $&t_amp_ok_ns"
echo "t_restart_ns = $&t_restart_ns"
echo "trip_amp_v = $&trip_amp_v"
echo "release_amp_v = $&release_amp_v"
echo "hold_en_low_v = $&hold_en_low_v"
echo "ref_en_low_v = $&ref_en_low_v"
echo "amp_ok_en_low_v = $&amp_ok_en_low_v"
echo "amp_ok_cold_v = $&amp_ok_cold_v"
echo "amp_ok_peak_pct = $&amp_ok_peak_pct"
echo "amp_ok_low_mv = $&amp_ok_low_mv"
echo "ivddc_ua = $&ivddc_ua"
echo "ivddc_off_ua = $&ivddc_off_ua"
rusage elapsed time
.endc

.end
