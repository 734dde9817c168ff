v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IP}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=IN}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=QP}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=QN}
C {opin.sym} -400 -120 0 0 {name=p8 lab=LO_IP}
C {opin.sym} -400 -80 0 0 {name=p9 lab=LO_IN}
C {opin.sym} -400 -40 0 0 {name=p10 lab=LO_QP}
C {opin.sym} -400 0 0 0 {name=p11 lab=LO_QN}
T {enable} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPEN1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l97 lab=VDDC}
C {lab_pin.sym} -20 -400 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 20 -370 0 0 {name=l99 lab=ENB}
C {lab_pin.sym} 20 -400 0 0 {name=l100 lab=VDDC}
T {EN comes from VDDL, so it is re-levelled on 5 V devices} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -280 0 0 {name=MNEN1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l101 lab=ENB}
C {lab_pin.sym} -20 -280 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 20 -250 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 -280 0 0 {name=l104 lab=VSS}
T {2 um long, since a shorter fully-on 5 V nfet gives negative thermal noise} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -340 0 0 {name=CEB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 -370 0 0 {name=l105 lab=ENB}
C {lab_pin.sym} 250 -310 0 0 {name=l106 lab=VSS}
T {absorbs the VDDL edge's feedthrough} 290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=MPEN2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -430 0 0 {name=l107 lab=VDDC}
C {lab_pin.sym} 430 -400 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 470 -370 0 0 {name=l109 lab=ENI}
C {lab_pin.sym} 470 -400 0 0 {name=l110 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 450 -280 0 0 {name=MNEN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -310 0 0 {name=l111 lab=ENI}
C {lab_pin.sym} 430 -280 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 470 -250 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 470 -280 0 0 {name=l114 lab=VSS}
T {one tail bias for both channels} 800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MBS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l115 lab=VDDC}
C {lab_pin.sym} 780 -400 0 0 {name=l116 lab=ENB}
C {lab_pin.sym} 820 -370 0 0 {name=l117 lab=RBT}
C {lab_pin.sym} 820 -400 0 0 {name=l118 lab=VDDC}
C {sky130_fd_pr/res_high_po.sym} 950 -400 0 0 {name=RB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 -430 0 0 {name=l119 lab=RBT}
C {lab_pin.sym} 950 -370 0 0 {name=l120 lab=NB}
C {lab_pin.sym} 930 -400 0 0 {name=l121 lab=VSS}
T {about 20 uA} 990 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MB W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l122 lab=NB}
C {lab_pin.sym} 1080 -400 0 0 {name=l123 lab=NB}
C {lab_pin.sym} 1120 -370 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1120 -400 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l126 lab=NB}
C {lab_pin.sym} 1230 -400 0 0 {name=l127 lab=ENB}
C {lab_pin.sym} 1270 -370 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 1270 -400 0 0 {name=l129 lab=VSS}
T {no tail current while EN is low} 1290 -360 0 0 0.2 0.2 {}
T {I and Q channels} 0 -100 0 0 0.3 0.3 {}
C {moolo_lobuf_channel.sym} 200 0 0 0 {name=XI}
C {lab_pin.sym} 100 0 0 0 {name=l130 lab=VDDC}
C {lab_pin.sym} 100 20 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 100 40 0 0 {name=l132 lab=ENI}
C {lab_pin.sym} 100 60 0 0 {name=l133 lab=NB}
C {lab_pin.sym} 100 80 0 0 {name=l134 lab=IP}
C {lab_pin.sym} 100 100 0 0 {name=l135 lab=IN}
C {lab_pin.sym} 300 0 0 0 {name=l136 lab=LO_IP}
C {lab_pin.sym} 300 20 0 0 {name=l137 lab=LO_IN}
C {moolo_lobuf_channel.sym} 700 0 0 0 {name=XQ}
C {lab_pin.sym} 600 0 0 0 {name=l138 lab=VDDC}
C {lab_pin.sym} 600 20 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 600 40 0 0 {name=l140 lab=ENI}
C {lab_pin.sym} 600 60 0 0 {name=l141 lab=NB}
C {lab_pin.sym} 600 80 0 0 {name=l142 lab=QP}
C {lab_pin.sym} 600 100 0 0 {name=l143 lab=QN}
C {lab_pin.sym} 800 0 0 0 {name=l144 lab=LO_QP}
C {lab_pin.sym} 800 20 0 0 {name=l145 lab=LO_QN}
