moolo tune: LO frequency over the bank codes and VCTRL, Kvco, from a kicked tank

.include benches/common/sources.spice

.param vddc=1.8
.param vctrl=0.9
.param blo=0 b7=1

* core rail as the LDO holds it, IBIAS through the LDO's input diode unit
Vvddc vddc_src 0 {vddc}
Rvddc vddc_src vddc 0.5
Vgen gen_sup 0 {vdd}
Xgen nbias gen_sup moolo_ibias_gen
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* core enabled, code bits at VDDL levels, VCTRL from the loop filter
Ven en 0 {vddl}
Vfast fast 0 0
Vb0 c0 0 {blo*vddl}
Vb1 c1 0 {blo*vddl}
Vb2 c2 0 {blo*vddl}
Vb3 c3 0 {blo*vddl}
Vb4 c4 0 {blo*vddl}
Vb5 c5 0 {blo*vddl}
Vb6 c6 0 {blo*vddl}
Vb7 c7 0 {b7*vddl}
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 10k

Xbias vddc 0 nbias en fast vb ndet moolo_bias
Xcore vddc 0 g1 g2 d1 d2 t1 t2 ip in qp qn vctrl c0 c1 c2 c3 c4 c5 c6 c7 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr

* buffers with their mixer gates, the divider's real load
Xbuf vddc 0 en ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf
Xmix1 0 lo_ip 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix2 0 lo_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix3 0 lo_qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Xmix4 0 lo_qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
Cw1 lo_ip 0 15f
Cw2 lo_in 0 15f
Cw3 lo_qp 0 15f
Cw4 lo_qn 0 15f

* The operating point is balanced, so a 3 mA, 100 ps pulse into the gates kicks the
* differential mode (about 150 mV) at the start of every run, and 30 ns reach a steady LO.
Ikick g1 g2 pulse(0 3m 100p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
* per case: bits 0 to 6, bit 7, VCTRL, and whether device nodes are kept for the stress check
compose low values 0 0 1 1 0 0 1 1 0 0 0 0 0 0
compose high values 0 0 0 0 1 1 1 1 1 1 1 1 1 1
compose ctrl values 0 1.8 0 1.8 0 1.8 0 1.8 0.2 0.4 0.8 1.0 1.4 1.6
compose keep values 1 1 0 0 0 0 1 1 0 0 0 0 0 0
let k = 0
foreach name c0_v0 c0_v18 c127_v0 c127_v18 c128_v0 c128_v18 c255_v0 c255_v18 c128_v02 c128_v04 c128_v08 c128_v10 c128_v14 c128_v16
  let blo_now = low[k]
  let b7_now = high[k]
  let ctrl_now = ctrl[k]
  let keep_now = keep[k]
  alterparam blo = $&blo_now
  alterparam b7 = $&b7_now
  alterparam vctrl = $&ctrl_now
  reset
  tran 10p 30n 0 10p
  wrdata wave_$name v(g1) v(g2) v(ip) v(in)
  if keep_now > 0
    write raw_$name
  end
  setplot const
  destroy tran1
  let k = k + 1
end
rusage
.endc

.end
