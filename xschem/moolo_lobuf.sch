v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {moolo_lobuf: CML to CMOS buffer for one LO pair} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUTN}
T {enable} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPEN1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDC}
T {EN is VDDL-level, re-levelled on 5 V devices, since VDDL reaches the 1.8 V rating} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MNEN1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -400 0 0 {name=MPEN2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -430 0 0 {name=l9 lab=VDDC}
C {lab_pin.sym} 130 -400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 170 -370 0 0 {name=l11 lab=ENI}
C {lab_pin.sym} 170 -400 0 0 {name=l12 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=MNEN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -330 0 0 {name=l13 lab=ENI}
C {lab_pin.sym} 130 -300 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 170 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -300 0 0 {name=l16 lab=VSS}
T {tail bias} 350 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -400 0 0 {name=MBS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -430 0 0 {name=l17 lab=VDDC}
C {lab_pin.sym} 330 -400 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 370 -370 0 0 {name=l19 lab=RBT}
C {lab_pin.sym} 370 -400 0 0 {name=l20 lab=VDDC}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=RB W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 0 {name=l21 lab=RBT}
C {lab_pin.sym} 500 -370 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 480 -400 0 0 {name=l23 lab=VSS}
T {about 20 uA, twenty copies make a 0.4 mA tail} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -400 0 0 {name=MB W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -430 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 630 -400 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 670 -370 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 670 -400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MBOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 780 -400 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 820 -370 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 820 -400 0 0 {name=l31 lab=VSS}
T {no current while EN is low} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -400 0 0 {name=MT W=1 L=0.5 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -430 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 930 -400 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 970 -370 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 970 -400 0 0 {name=l35 lab=VSS}
T {tail keeps the common-mode ripple out of the pair} 990 -360 0 0 0.2 0.2 {}
T {input pair} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l36 lab=XN}
C {lab_pin.sym} -20 0 0 0 {name=l37 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l39 lab=VSS}
T {small, so the tail node carries little charge through each crossing} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l40 lab=XP}
C {lab_pin.sym} 230 0 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 270 30 0 0 {name=l42 lab=TAIL}
C {lab_pin.sym} 270 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RL1 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 0 {name=l44 lab=VDDC}
C {lab_pin.sym} 0 -120 0 0 {name=l45 lab=XN}
C {lab_pin.sym} -20 -150 0 0 {name=l46 lab=VSS}
T {about 1.4 kohm, 0.55 V per side with fast edges} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -150 0 0 {name=RL2 W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -180 0 0 {name=l47 lab=VDDC}
C {lab_pin.sym} 250 -120 0 0 {name=l48 lab=XP}
C {lab_pin.sym} 230 -150 0 0 {name=l49 lab=VSS}
T {coupling and self-biased inverters} 500 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CC1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l50 lab=GP}
C {lab_pin.sym} 500 30 0 0 {name=l51 lab=XP}
T {removes the pair's common mode} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 0 0 0 {name=CC2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l52 lab=GN}
C {lab_pin.sym} 650 30 0 0 {name=l53 lab=XN}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RF1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l54 lab=AP}
C {lab_pin.sym} 800 30 0 0 {name=l55 lab=GP}
C {lab_pin.sym} 780 0 0 0 {name=l56 lab=VSS}
T {biases each inverter at its own trip point} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 0 0 0 {name=RF2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 -30 0 0 {name=l57 lab=AN}
C {lab_pin.sym} 950 30 0 0 {name=l58 lab=GN}
C {lab_pin.sym} 930 0 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP1P W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l60 lab=VDDC}
C {lab_pin.sym} 1080 0 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 1120 30 0 0 {name=l62 lab=AP}
C {lab_pin.sym} 1120 0 0 0 {name=l63 lab=VDDC}
T {wide, so fast edges at AP and AN hide the next threshold mismatch} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN1P W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l64 lab=AP}
C {lab_pin.sym} 1080 100 0 0 {name=l65 lab=GP}
C {lab_pin.sym} 1120 130 0 0 {name=l66 lab=FOOT}
C {lab_pin.sym} 1120 100 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MP1N W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l68 lab=VDDC}
C {lab_pin.sym} 1230 0 0 0 {name=l69 lab=GN}
C {lab_pin.sym} 1270 30 0 0 {name=l70 lab=AN}
C {lab_pin.sym} 1270 0 0 0 {name=l71 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=MN1N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 70 0 0 {name=l72 lab=AN}
C {lab_pin.sym} 1230 100 0 0 {name=l73 lab=GN}
C {lab_pin.sym} 1270 130 0 0 {name=l74 lab=FOOT}
C {lab_pin.sym} 1270 100 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MFOOT W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l76 lab=FOOT}
C {lab_pin.sym} 1380 100 0 0 {name=l77 lab=ENI}
C {lab_pin.sym} 1420 130 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l79 lab=VSS}
T {shared footer cuts both inverters while EN is low} 1440 140 0 0 0.2 0.2 {}
T {P and N chains, cross-coupled} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2P W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l80 lab=VDDC}
C {lab_pin.sym} -20 400 0 0 {name=l81 lab=AP}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=BP}
C {lab_pin.sym} 20 400 0 0 {name=l83 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN2P W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {N side sets the trip point that centres the duty} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l84 lab=BP}
C {lab_pin.sym} -20 500 0 0 {name=l85 lab=AP}
C {lab_pin.sym} 20 530 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=MP2N W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l88 lab=VDDC}
C {lab_pin.sym} 130 400 0 0 {name=l89 lab=AN}
C {lab_pin.sym} 170 430 0 0 {name=l90 lab=BN}
C {lab_pin.sym} 170 400 0 0 {name=l91 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 0 {name=MN2N W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l92 lab=BN}
C {lab_pin.sym} 130 500 0 0 {name=l93 lab=AN}
C {lab_pin.sym} 170 530 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 170 500 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MXH W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l96 lab=VDDC}
C {lab_pin.sym} 280 300 0 0 {name=l97 lab=ENB}
C {lab_pin.sym} 320 330 0 0 {name=l98 lab=XH}
C {lab_pin.sym} 320 300 0 0 {name=l99 lab=VDDC}
T {cut while EN is low, when both chains sit low} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPXA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l100 lab=XH}
C {lab_pin.sym} 280 400 0 0 {name=l101 lab=BP}
C {lab_pin.sym} 320 430 0 0 {name=l102 lab=BN}
C {lab_pin.sym} 320 400 0 0 {name=l103 lab=VDDC}
T {latch holds BP and BN complementary} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNXA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l104 lab=BN}
C {lab_pin.sym} 280 500 0 0 {name=l105 lab=BP}
C {lab_pin.sym} 320 530 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=MPXB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l108 lab=XH}
C {lab_pin.sym} 430 400 0 0 {name=l109 lab=BN}
C {lab_pin.sym} 470 430 0 0 {name=l110 lab=BP}
C {lab_pin.sym} 470 400 0 0 {name=l111 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=MNXB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 470 0 0 {name=l112 lab=BP}
C {lab_pin.sym} 430 500 0 0 {name=l113 lab=BN}
C {lab_pin.sym} 470 530 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 470 500 0 0 {name=l115 lab=VSS}
T {gated drivers} 650 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 400 0 0 {name=MNPPA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 370 0 0 {name=l116 lab=VDDC}
C {lab_pin.sym} 630 400 0 0 {name=l117 lab=BP}
C {lab_pin.sym} 670 430 0 0 {name=l118 lab=CP}
C {lab_pin.sym} 670 400 0 0 {name=l119 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MNPPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l120 lab=VDDC}
C {lab_pin.sym} 780 400 0 0 {name=l121 lab=ENI}
C {lab_pin.sym} 820 430 0 0 {name=l122 lab=CP}
C {lab_pin.sym} 820 400 0 0 {name=l123 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=MNNPA W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 470 0 0 {name=l124 lab=CP}
C {lab_pin.sym} 630 500 0 0 {name=l125 lab=BP}
C {lab_pin.sym} 670 530 0 0 {name=l126 lab=STP}
C {lab_pin.sym} 670 500 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 600 0 0 {name=MNNPB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 570 0 0 {name=l128 lab=STP}
C {lab_pin.sym} 630 600 0 0 {name=l129 lab=ENI}
C {lab_pin.sym} 670 630 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 670 600 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 700 0 0 {name=MNNPK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 670 0 0 {name=l200 lab=STP}
C {lab_pin.sym} 630 700 0 0 {name=l201 lab=ENB}
C {lab_pin.sym} 670 730 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 670 700 0 0 {name=l203 lab=VSS}
T {holds the stack node at ground while EN is low, or the fast ENI edge pulls it below ground} 500 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 400 0 0 {name=MPOP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 370 0 0 {name=l132 lab=VDDC}
C {lab_pin.sym} 930 400 0 0 {name=l133 lab=CP}
C {lab_pin.sym} 970 430 0 0 {name=l134 lab=OUTP}
C {lab_pin.sym} 970 400 0 0 {name=l135 lab=VDDC}
T {P to N ratio set for equal rise and fall delay over corners} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 500 0 0 {name=MNOP W=5.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 470 0 0 {name=l136 lab=OUTP}
C {lab_pin.sym} 930 500 0 0 {name=l137 lab=CP}
C {lab_pin.sym} 970 530 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 970 500 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 400 0 0 {name=MNPNA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l140 lab=VDDC}
C {lab_pin.sym} 1030 400 0 0 {name=l141 lab=BN}
C {lab_pin.sym} 1070 430 0 0 {name=l142 lab=CN}
C {lab_pin.sym} 1070 400 0 0 {name=l143 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MNPNB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l144 lab=VDDC}
C {lab_pin.sym} 1180 400 0 0 {name=l145 lab=ENI}
C {lab_pin.sym} 1220 430 0 0 {name=l146 lab=CN}
C {lab_pin.sym} 1220 400 0 0 {name=l147 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1050 500 0 0 {name=MNNNA W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l148 lab=CN}
C {lab_pin.sym} 1030 500 0 0 {name=l149 lab=BN}
C {lab_pin.sym} 1070 530 0 0 {name=l150 lab=STN}
C {lab_pin.sym} 1070 500 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 600 0 0 {name=MNNNB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 570 0 0 {name=l152 lab=STN}
C {lab_pin.sym} 1030 600 0 0 {name=l153 lab=ENI}
C {lab_pin.sym} 1070 630 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1070 600 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 700 0 0 {name=MNNNK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 670 0 0 {name=l204 lab=STN}
C {lab_pin.sym} 1030 700 0 0 {name=l205 lab=ENB}
C {lab_pin.sym} 1070 730 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1070 700 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=MPON W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 370 0 0 {name=l156 lab=VDDC}
C {lab_pin.sym} 1330 400 0 0 {name=l157 lab=CN}
C {lab_pin.sym} 1370 430 0 0 {name=l158 lab=OUTN}
C {lab_pin.sym} 1370 400 0 0 {name=l159 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1350 500 0 0 {name=MNON W=5.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 470 0 0 {name=l160 lab=OUTN}
C {lab_pin.sym} 1330 500 0 0 {name=l161 lab=CN}
C {lab_pin.sym} 1370 530 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1370 500 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=CEB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=lceb1 lab=ENB}
C {lab_pin.sym} -300 -370 0 0 {name=lceb2 lab=VSS}
T {absorbs the feedthrough of the VDDL edge} -260 -360 0 0 0.18 0.18 {}
T {fully-on 5 V nfet 2 um long, since shorter ones give negative thermal noise in the kit model} -260 -330 0 0 0.18 0.18 {}
