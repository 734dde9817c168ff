moolo lobuf: one CML-to-CMOS buffer at 1.575 GHz with its mixer loads

.include benches/common/sources.spice

.param vddc=1.8
.param period={1/1.57542e9}
.param swing=1.2
.param cmdrop=0.77
.param ripple=0.16
.param rsrc=300
.param edge=100p
.param start=1n
.param ripphase={-90 - 720*(start + edge/2)/period}
.csparam vddc={vddc}
.csparam period={period}
.csparam start={start}
.csparam edge={edge}

* core rail and enable
Vvddc vddc 0 {vddc}
Ven en_src 0 pulse(0 {vddl} 3n 200p 200p 1 2)
Ren en_src en 50

* latch outputs: edges, common-mode drop and 2f ripple, lowest at each crossing, through the
* latch's load resistance
Vcm cm 0 {vddc-cmdrop}
Vrip rip cm sin(0 {ripple/2} {2/period} 0 0 {ripphase})
Vdp srcp rip pulse({-swing/2} {swing/2} {start} {edge} {edge} {period/2-edge} {period})
Vdn srcn rip pulse({swing/2} {-swing/2} {start} {edge} {edge} {period/2-edge} {period})
Rsp srcp inp {rsrc}
Rsn srcn inn {rsrc}
Bdiff diff 0 v=v(inp)-v(inn)

Xbuf vddc 0 en inp inn outp outn moolo_lobuf

* mixer switch gate and wire on each output
Xmixp 0 outp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmixn 0 outn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwirep outp 0 15f
Cwiren outn 0 15f

.control
set num_threads=1
save v(outp) v(outn) v(diff) i(vvddc)
tran 1p 13n

let half = 0.5*vddc
let t0 = 7n - 10p + start + edge/2
let tw = 7n + start + edge/2 + 8*period

* enable low, current over whole input cycles
let off_end = start + 3*period
meas tran off_p_max max v(outp) from=0.5n to=$&off_end
meas tran off_n_max max v(outn) from=0.5n to=$&off_end
meas tran off_ivddc avg i(vvddc) from=$&start to=$&off_end
let off_ivddc_ua = -1e6*off_ivddc

* delay from the differential input crossing to each output's rising edge
meas tran in_rise when v(diff)=0 rise=1 td=$&t0
meas tran in_fall when v(diff)=0 fall=1 td=$&t0
meas tran outp_rise when v(outp)=$&half rise=1 td=$&in_rise
meas tran outn_rise when v(outn)=$&half rise=1 td=$&in_fall
let delay_ps = 1e12*(outp_rise - in_rise)
let delay_n_ps = 1e12*(outn_rise - in_fall)

* duty over four cycles for each output
meas tran pr1 when v(outp)=$&half rise=1 td=$&t0
meas tran pr5 when v(outp)=$&half rise=5 td=$&t0
meas tran pf1 when v(outp)=$&half fall=1 td=$&pr1
meas tran pf5 when v(outp)=$&half fall=5 td=$&pr1
meas tran nr1 when v(outn)=$&half rise=1 td=$&t0
meas tran nr5 when v(outn)=$&half rise=5 td=$&t0
meas tran nf1 when v(outn)=$&half fall=1 td=$&nr1
meas tran nf5 when v(outn)=$&half fall=5 td=$&nr1
let duty_p_pct = 100*(pf1 - pr1 + pf5 - pr5)/2/((pr5 - pr1)/4)
let duty_n_pct = 100*(nf1 - nr1 + nf5 - nr5)/2/((nr5 - nr1)/4)
let period_ps = 1e12*(pr5 - pr1)/4

* swing and supply current
meas tran p_max max v(outp) from=$&t0 to=$&tw
meas tran p_min min v(outp) from=$&t0 to=$&tw
meas tran n_max max v(outn) from=$&t0 to=$&tw
meas tran n_min min v(outn) from=$&t0 to=$&tw
let swing_p = p_max - p_min
let swing_n = n_max - n_min
let swing_pct = 100*swing_p/vddc
if swing_n < swing_p
  let swing_pct = 100*swing_n/vddc
end
meas tran ivddc avg i(vvddc) from=$&t0 to=$&tw
let ivddc_ma = -1e3*ivddc

echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "swing_pct = $&swing_pct"
echo "delay_ps = $&delay_ps"
echo "delay_n_ps = $&delay_n_ps"
echo "period_ps = $&period_ps"
echo "ivddc_ma = $&ivddc_ma"
echo "off_outp_v = $&off_p_max"
echo "off_outn_v = $&off_n_max"
echo "off_ivddc_ua = $&off_ivddc_ua"
rusage elapsed time
.endc

.end
