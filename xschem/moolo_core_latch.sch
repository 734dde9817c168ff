v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=TH}
C {ipin.sym} -400 160 0 0 {name=p5 lab=DP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=DN}
C {opin.sym} -400 240 0 0 {name=p7 lab=OP}
C {opin.sym} -400 280 0 0 {name=p8 lab=ON}
T {sense pair: follows D while TS carries the current} 0 -160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ON}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {steers the full drain current with a 0.3 V input} 40 40 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MS2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=OP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=DN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {hold pair: regenerates while TH carries the current} 400 -160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MH1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ON}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=OP}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TH}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {loop gain over 1 at the LO edge rate} 440 40 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MH2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=OP}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ON}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TH}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {loads} 0 240 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RL1 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=VDDC}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=OP}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=VSS}
T {about 400 ohm, swing for the buffers} 40 440 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RL2 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l20 lab=VDDC}
C {lab_pin.sym} 200 430 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=VSS}
