* moolo lobuf bench body for lobuf.sp and lobuf_drawn.sp, which set vddc and place the buffers

.param period={1/1.57542e9}
.param swing=1.2
.param cmdrop=0.8
.param ripple=0.16
.param rsrc=300
.param edge=120p
.param start=0.5n
.param enable=0
.param startq={start + period/4}
.param ripphase_i={-90 - 720*(start + edge/2)/period}
.param ripphase_q={-90 - 720*(startq + edge/2)/period}
.csparam vddc={vddc}
.csparam period={period}

* core rail and enable
Vvddc vddc 0 {vddc}
Ven en_src 0 {enable*vddl}
Ren en_src en 50

* latch outputs: edges, common-mode drop and a 2f ripple that is lowest at each crossing,
* through the latch's load resistance; Q a quarter period after I
Vcm cm 0 {vddc-cmdrop}
Vrip_i rip_i cm sin(0 {ripple/2} {2/period} 0 0 {ripphase_i})
Vrip_q rip_q cm sin(0 {ripple/2} {2/period} 0 0 {ripphase_q})
Vip src_ip rip_i pulse({-swing/2} {swing/2} {start} {edge} {edge} {period/2-edge} {period})
Vin src_in rip_i pulse({swing/2} {-swing/2} {start} {edge} {edge} {period/2-edge} {period})
Vqp src_qp rip_q pulse({-swing/2} {swing/2} {startq} {edge} {edge} {period/2-edge} {period})
Vqn src_qn rip_q pulse({swing/2} {-swing/2} {startq} {edge} {edge} {period/2-edge} {period})
Rip src_ip ip {rsrc}
Rin src_in in {rsrc}
Rqp src_qp qp {rsrc}
Rqn src_qn qn {rsrc}
Cw_ip ip 0 10f
Cw_in in 0 10f
Cw_qp qp 0 10f
Cw_qn qn 0 10f

* the deck places the buffers: Xbuf vddc 0 en ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf

* mixer switch gate and wire on each output
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwire_ip lo_ip 0 15f
Cwire_in lo_in 0 15f
Cwire_qp lo_qp 0 15f
Cwire_qn lo_qn 0 15f

.control
set num_threads=1

* The buffers' 1.8 V devices take 1.95 V at most: a higher supply stops the run with no figures.
if vddc > 1.95
  echo "error: buffer supply $&vddc V is above 1.95 V"
  quit 1
end

* disabled: outputs low, no current
tran 2p 2n
meas tran off_ip_v max v(lo_ip) from=1n to=2n
meas tran off_in_v max v(lo_in) from=1n to=2n
meas tran off_qp_v max v(lo_qp) from=1n to=2n
meas tran off_qn_v max v(lo_qn) from=1n to=2n
meas tran off_ivddc avg i(vvddc) from=1n to=2n
let off_ivddc_ua = -1e6*off_ivddc
let off_out_v = max(off_ip_v, off_in_v)
let off_out_v = max(off_out_v, off_qp_v)
let off_out_v = max(off_out_v, off_qn_v)
echo "off_ip_v = $&off_ip_v"
echo "off_in_v = $&off_in_v"
echo "off_qp_v = $&off_qp_v"
echo "off_qn_v = $&off_qn_v"
echo "off_out_v = $&off_out_v"
echo "off_ivddc_ua = $&off_ivddc_ua"
destroy all

* enabled from the operating point
alterparam enable = 1
reset
save v(ip) v(in) v(qp) v(qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vvddc)
+ v(xbuf.xi.xp) v(xbuf.xi.xn) v(xbuf.xi.ap) v(xbuf.xi.an) v(xbuf.xi.bp) v(xbuf.xi.bn)
+ v(xbuf.xq.xp) v(xbuf.xq.xn) v(xbuf.xq.ap) v(xbuf.xq.an) v(xbuf.xq.bp) v(xbuf.xq.bn)
tran 1p 15.5n 0 2p

let half = 0.5*vddc
let dif_i = v(ip) - v(in)
let dif_q = v(qp) - v(qn)
let first_i = v(xbuf.xi.xp) - v(xbuf.xi.xn)
let first_q = v(xbuf.xq.xp) - v(xbuf.xq.xn)
let t0 = 12n
let t1 = t0 + 4*period
let deg = 360/period

* crossings of the edge that makes each output rise, stage by stage: input and first stage
* (both differential), first inverter, gated second stage, output
meas tran in_ip when dif_i=0 rise=1 td=$&t0
meas tran in_in when dif_i=0 fall=1 td=$&t0
meas tran in_qp when dif_q=0 rise=1 td=$&t0
meas tran in_qn when dif_q=0 fall=1 td=$&t0
meas tran x_ip when first_i=0 rise=1 td=$&in_ip
meas tran x_in when first_i=0 fall=1 td=$&in_in
meas tran x_qp when first_q=0 rise=1 td=$&in_qp
meas tran x_qn when first_q=0 fall=1 td=$&in_qn
meas tran a_ip when v(xbuf.xi.ap)=$&half rise=1 td=$&x_ip
meas tran a_in when v(xbuf.xi.an)=$&half rise=1 td=$&x_in
meas tran a_qp when v(xbuf.xq.ap)=$&half rise=1 td=$&x_qp
meas tran a_qn when v(xbuf.xq.an)=$&half rise=1 td=$&x_qn
meas tran b_ip when v(xbuf.xi.bp)=$&half fall=1 td=$&a_ip
meas tran b_in when v(xbuf.xi.bn)=$&half fall=1 td=$&a_in
meas tran b_qp when v(xbuf.xq.bp)=$&half fall=1 td=$&a_qp
meas tran b_qn when v(xbuf.xq.bn)=$&half fall=1 td=$&a_qn
meas tran o_ip when v(lo_ip)=$&half rise=1 td=$&b_ip
meas tran o_in when v(lo_in)=$&half rise=1 td=$&b_in
meas tran o_qp when v(lo_qp)=$&half rise=1 td=$&b_qp
meas tran o_qn when v(lo_qn)=$&half rise=1 td=$&b_qn

* stage delays in degrees of the LO
let stage_x_ip = deg*(x_ip - in_ip)
let stage_x_in = deg*(x_in - in_in)
let stage_x_qp = deg*(x_qp - in_qp)
let stage_x_qn = deg*(x_qn - in_qn)
let stage_a_ip = deg*(a_ip - x_ip)
let stage_a_in = deg*(a_in - x_in)
let stage_a_qp = deg*(a_qp - x_qp)
let stage_a_qn = deg*(a_qn - x_qn)
let stage_b_ip = deg*(b_ip - a_ip)
let stage_b_in = deg*(b_in - a_in)
let stage_b_qp = deg*(b_qp - a_qp)
let stage_b_qn = deg*(b_qn - a_qn)
let stage_o_ip = deg*(o_ip - b_ip)
let stage_o_in = deg*(o_in - b_in)
let stage_o_qp = deg*(o_qp - b_qp)
let stage_o_qn = deg*(o_qn - b_qn)

* each stage's share of the phase error: its delay on a path less its delay on lo_ip
let skew_x_qp = stage_x_qp - stage_x_ip
let skew_x_in = stage_x_in - stage_x_ip
let skew_x_qn = stage_x_qn - stage_x_ip
let skew_a_qp = stage_a_qp - stage_a_ip
let skew_a_in = stage_a_in - stage_a_ip
let skew_a_qn = stage_a_qn - stage_a_ip
let skew_b_qp = stage_b_qp - stage_b_ip
let skew_b_in = stage_b_in - stage_b_ip
let skew_b_qn = stage_b_qn - stage_b_ip
let skew_o_qp = stage_o_qp - stage_o_ip
let skew_o_in = stage_o_in - stage_o_ip
let skew_o_qn = stage_o_qn - stage_o_ip

* phase error of each output against lo_ip, the sources being exact
let err_qp = deg*((o_qp - in_qp) - (o_ip - in_ip))
let err_in = deg*((o_in - in_in) - (o_ip - in_ip))
let err_qn = deg*((o_qn - in_qn) - (o_ip - in_ip))
let phase_err_deg = max(abs(err_qp), abs(err_in))
let phase_err_deg = max(phase_err_deg, abs(err_qn))
let delay_ps = 1e12*(o_ip - in_ip)

* duty over four cycles
meas tran r1_ip when v(lo_ip)=$&half rise=1 td=$&t0
meas tran f1_ip when v(lo_ip)=$&half fall=1 td=$&r1_ip
meas tran r5_ip when v(lo_ip)=$&half rise=5 td=$&t0
meas tran r1_in when v(lo_in)=$&half rise=1 td=$&t0
meas tran f1_in when v(lo_in)=$&half fall=1 td=$&r1_in
meas tran r5_in when v(lo_in)=$&half rise=5 td=$&t0
meas tran r1_qp when v(lo_qp)=$&half rise=1 td=$&t0
meas tran f1_qp when v(lo_qp)=$&half fall=1 td=$&r1_qp
meas tran r5_qp when v(lo_qp)=$&half rise=5 td=$&t0
meas tran r1_qn when v(lo_qn)=$&half rise=1 td=$&t0
meas tran f1_qn when v(lo_qn)=$&half fall=1 td=$&r1_qn
meas tran r5_qn when v(lo_qn)=$&half rise=5 td=$&t0
let duty_ip_pct = 400*(f1_ip - r1_ip)/(r5_ip - r1_ip)
let duty_in_pct = 400*(f1_in - r1_in)/(r5_in - r1_in)
let duty_qp_pct = 400*(f1_qp - r1_qp)/(r5_qp - r1_qp)
let duty_qn_pct = 400*(f1_qn - r1_qn)/(r5_qn - r1_qn)
let duty_min_pct = min(duty_ip_pct, duty_in_pct)
let duty_min_pct = min(duty_min_pct, duty_qp_pct)
let duty_min_pct = min(duty_min_pct, duty_qn_pct)
let duty_max_pct = max(duty_ip_pct, duty_in_pct)
let duty_max_pct = max(duty_max_pct, duty_qp_pct)
let duty_max_pct = max(duty_max_pct, duty_qn_pct)

* swing and supply current
meas tran lo_min min v(lo_qn) from=$&t0 to=$&t1
meas tran lo_max max v(lo_qn) from=$&t0 to=$&t1
meas tran x_min min v(xbuf.xi.xp) from=$&t0 to=$&t1
meas tran x_max max v(xbuf.xi.xp) from=$&t0 to=$&t1
let swing_pct = 100*(lo_max - lo_min)/vddc
let first_swing_v = x_max - x_min
meas tran ivddc avg i(vvddc) from=$&t0 to=$&t1
let ivddc_ma = -1e3*ivddc

echo "phase_err_deg = $&phase_err_deg"
echo "err_qp_deg = $&err_qp"
echo "err_in_deg = $&err_in"
echo "err_qn_deg = $&err_qn"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "delay_ps = $&delay_ps"
echo "swing_pct = $&swing_pct"
echo "first_swing_v = $&first_swing_v"
echo "ivddc_ma = $&ivddc_ma"
echo "stage_x_ip_deg = $&stage_x_ip"
echo "stage_a_ip_deg = $&stage_a_ip"
echo "stage_b_ip_deg = $&stage_b_ip"
echo "stage_o_ip_deg = $&stage_o_ip"
echo "skew_x_qp_deg = $&skew_x_qp"
echo "skew_x_in_deg = $&skew_x_in"
echo "skew_x_qn_deg = $&skew_x_qn"
echo "skew_a_qp_deg = $&skew_a_qp"
echo "skew_a_in_deg = $&skew_a_in"
echo "skew_a_qn_deg = $&skew_a_qn"
echo "skew_b_qp_deg = $&skew_b_qp"
echo "skew_b_in_deg = $&skew_b_in"
echo "skew_b_qn_deg = $&skew_b_qn"
echo "skew_o_qp_deg = $&skew_o_qp"
echo "skew_o_in_deg = $&skew_o_in"
echo "skew_o_qn_deg = $&skew_o_qn"
rusage elapsed time
.endc
