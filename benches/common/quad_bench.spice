* moolo quad bench body for quad.sp and quad_ldo.sp, which make VDDC and NBIAS

.param vbq=0.8
.param tstop=18n
.csparam tstop={tstop}

* split=1 also writes the latch outputs, to split the error between latches and buffers
.param split=0
.csparam split={split}
.csparam seeded_op={seeded_op}
.csparam search={search}

* enables, bank code from the search below, VCTRL
Ven en_src 0 {vddl}
Ren en_src en_core 50
Vfast fast_src 0 0
Rfast fast_src vb_fast 50
.include benches/common/bank_code.spice
Vctrl ctrl_src 0 0.9
Rctrl ctrl_src vctrl 1k

* bias block, core and both transformers
Xbias vddc 0 nbias en_core vb_fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl
+ code0 code1 code2 code3 code4 code5 code6 code7 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr
Cw_vb vb 0 20f
Cw_ndet ndet 0 15f
Cw_ip ip 0 10f
Cw_in in 0 10f
Cw_qp qp 0 10f
Cw_qn qn 0 10f

* LO buffers through their own ammeter
Vbuf vddc vddc_buf 0
Xbuf vddc_buf 0 en_core ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf

* mixer switch gate and wire on each output
Xmix_ip 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_in 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qp 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix_qn 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cwire_ip lo_ip 0 15f
Cwire_in lo_in 0 15f
Cwire_qp lo_qp 0 15f
Cwire_qn lo_qn 0 15f

* The balanced tank would sit at its operating point for ever, so the gates start kick apart
* around VB, near the steady swing, and the tank settles within a few ns. vbq is replaced by VB's
* own operating point before the transient.
.ic v(g1)={vbq+kick/2} v(g2)={vbq-kick/2}

.control
set num_threads=1

* With seeded_op=1 this first run only settles the circuit in a transient and writes every net's
* voltage; meas.quad seeds the operating point of a second ngspice with them (-D quad_seeded).
let seeds_only = 0
if seeded_op > 0
  let seeds_only = 1
  if $?quad_seeded
    let seeds_only = 0
  end
end
if seeds_only > 0
  optran 0 0 0 20n 20u 0
  op
  wrnodev quad_seeds.txt
  rusage
  quit
end

* VB from the bias block's operating point with the core enabled
op
let vb_op = v(vb)
echo "vb_op_v = $&vb_op"
alterparam vbq = $&vb_op

* Code search: the tank's period over 15 cycles at code 128, a first guess from the bank's step
* (1/f^2 grows about 0.25 % a code), then the code on the line through 1/f^2 at both codes.
* Plots are dropped between runs, so the squared periods are kept as variables.
* With search=0 the deck's own code stands.
if search > 0
  alterparam code = 128
  reset
  save v(g1) v(g2)
  tran 2p 9n 0 5p
  let tank = v(g1) - v(g2)
  meas tran find_start when tank=0 rise=1 td=3n
  meas tran find_stop when tank=0 rise=16 td=3n
  let y_now = ((find_stop - find_start)/15)^2
  set y_a = $&y_now
  setplot const
  destroy tran1
  let y_target = 1/(2*1575.42e6)^2
  let code_line = 128 + (y_target/$y_a - 1)/2.5e-3
  let code_guess = floor(code_line + 0.5)*(code_line gt 0)*(code_line lt 255) + 255*(code_line ge 255)
  let code_pick = code_guess
  if code_guess ne 128
    alterparam code = $&code_guess
    reset
    save v(g1) v(g2)
    tran 2p 9n 0 5p
    let tank = v(g1) - v(g2)
    meas tran find_start when tank=0 rise=1 td=3n
    meas tran find_stop when tank=0 rise=16 td=3n
    let y_now = ((find_stop - find_start)/15)^2
    set y_b = $&y_now
    setplot const
    destroy tran1
    let code_line = 128 + (code_guess - 128)*(y_target - $y_a)/($y_b - $y_a)
    let code_pick = floor(code_line + 0.5)*(code_line gt 0)*(code_line lt 255) + 255*(code_line ge 255)
  end
  echo "code = $&code_pick"
  alterparam code = $&code_pick
  reset
else
  reset
end

save v(vddc) v(vb) v(g1) v(g2) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) i(vbuf) i(vsup)
if split > 0
  save v(ip) v(in) v(qp) v(qn)
end
tran 1p $&tstop 0 5p
set wr_singlescale
set wr_vecnames
wrdata quad.txt v(vddc) v(vb) v(g1) v(g2) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) i(vbuf) i(vsup)
if split > 0
  wrdata quad_split.txt v(ip) v(in) v(qp) v(qn)
end
rusage
quit
.endc

