v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ENI}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -120 0 0 {name=p8 lab=OUTN}
T {first stage} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=17 L=0.5 nf=17 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {18 fingers of the bias diode's 1 um, about 0.36 mA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=XN}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=XP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {offset under 0.2 deg at the latch's 14 V/ns} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -200 0 0 {name=RL1 W=1 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -230 0 0 {name=l13 lab=VDDC}
C {lab_pin.sym} 250 -170 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 230 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RL2 W=1 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l16 lab=VDDC}
C {lab_pin.sym} 400 -170 0 0 {name=l17 lab=XP}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=VSS}
T {about 1.4 kohm, so XP and XN swing about 0.75 V} 440 -160 0 0 0.2 0.2 {}
T {coupling and self-biased inverters} 700 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CC1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l19 lab=GP}
C {lab_pin.sym} 700 30 0 0 {name=l20 lab=XN}
T {large against the inverter's gate, little swing lost} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=CC2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 0 {name=l21 lab=GN}
C {lab_pin.sym} 850 30 0 0 {name=l22 lab=XP}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RF1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l23 lab=AP}
C {lab_pin.sym} 1000 30 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1150 0 0 0 {name=RF2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 -30 0 0 {name=l26 lab=AN}
C {lab_pin.sym} 1150 30 0 0 {name=l27 lab=GN}
C {lab_pin.sym} 1130 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP1P W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l29 lab=VDDC}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 1320 30 0 0 {name=l31 lab=AP}
C {lab_pin.sym} 1320 0 0 0 {name=l32 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MN1P W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l33 lab=AP}
C {lab_pin.sym} 1280 120 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1320 150 0 0 {name=l35 lab=FOOT}
C {lab_pin.sym} 1320 120 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MP1N W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l37 lab=VDDC}
C {lab_pin.sym} 1430 0 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 1470 30 0 0 {name=l39 lab=AN}
C {lab_pin.sym} 1470 0 0 0 {name=l40 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1450 120 0 0 {name=MN1N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 90 0 0 {name=l41 lab=AN}
C {lab_pin.sym} 1430 120 0 0 {name=l42 lab=GN}
C {lab_pin.sym} 1470 150 0 0 {name=l43 lab=FOOT}
C {lab_pin.sym} 1470 120 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MFOOT W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l45 lab=FOOT}
C {lab_pin.sym} 1580 120 0 0 {name=l46 lab=ENI}
C {lab_pin.sym} 1620 150 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 120 0 0 {name=l48 lab=VSS}
T {shared footer, both inverters off while EN is low; 20 um so the pull-down slows less at ss, 85 C} 1640 160 0 0 0.2 0.2 {}
T {gated second stage} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2P W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=VDDC}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=AP}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=BP}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=MPEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l53 lab=VDDC}
C {lab_pin.sym} 130 400 0 0 {name=l54 lab=ENI}
C {lab_pin.sym} 170 430 0 0 {name=l55 lab=BP}
C {lab_pin.sym} 170 400 0 0 {name=l56 lab=VDDC}
T {BP and BN high while EN is low, so the outputs sit low} 190 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSTP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l57 lab=BP}
C {lab_pin.sym} -20 520 0 0 {name=l58 lab=ENI}
C {lab_pin.sym} 20 550 0 0 {name=l59 lab=STP}
C {lab_pin.sym} 20 520 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN2P W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l61 lab=STP}
C {lab_pin.sym} -20 640 0 0 {name=l62 lab=AP}
C {lab_pin.sym} 20 670 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l64 lab=VSS}
T {pull-down against pull-up sets the duty; the 4 um enable device weakens it, which narrows the duty's spread over corners} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP2N W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l65 lab=VDDC}
C {lab_pin.sym} 380 400 0 0 {name=l66 lab=AN}
C {lab_pin.sym} 420 430 0 0 {name=l67 lab=BN}
C {lab_pin.sym} 420 400 0 0 {name=l68 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 550 400 0 0 {name=MPEN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 370 0 0 {name=l69 lab=VDDC}
C {lab_pin.sym} 530 400 0 0 {name=l70 lab=ENI}
C {lab_pin.sym} 570 430 0 0 {name=l71 lab=BN}
C {lab_pin.sym} 570 400 0 0 {name=l72 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MSTN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l73 lab=BN}
C {lab_pin.sym} 380 520 0 0 {name=l74 lab=ENI}
C {lab_pin.sym} 420 550 0 0 {name=l75 lab=STN}
C {lab_pin.sym} 420 520 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MN2N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l77 lab=STN}
C {lab_pin.sym} 380 640 0 0 {name=l78 lab=AN}
C {lab_pin.sym} 420 670 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 640 0 0 {name=l80 lab=VSS}
T {output drivers} 800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPOP W=9.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=VDDC}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=BP}
C {lab_pin.sym} 820 430 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=VDDC}
T {P to N ratio centres the duty between ff, -40 C and ss, 85 C} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MNOP W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 780 520 0 0 {name=l86 lab=BP}
C {lab_pin.sym} 820 550 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MPON W=9.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l89 lab=VDDC}
C {lab_pin.sym} 1080 400 0 0 {name=l90 lab=BN}
C {lab_pin.sym} 1120 430 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1120 400 0 0 {name=l92 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MNON W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 1080 520 0 0 {name=l94 lab=BN}
C {lab_pin.sym} 1120 550 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 520 0 0 {name=l96 lab=VSS}
T {P and N keepers} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MKPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=VDDC}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=BN}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=BP}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MKNP W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l101 lab=BP}
C {lab_pin.sym} -20 1020 0 0 {name=l102 lab=BN}
C {lab_pin.sym} 20 1050 0 0 {name=l103 lab=KS}
C {lab_pin.sym} 20 1020 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MKPN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l105 lab=VDDC}
C {lab_pin.sym} 280 900 0 0 {name=l106 lab=BP}
C {lab_pin.sym} 320 930 0 0 {name=l107 lab=BN}
C {lab_pin.sym} 320 900 0 0 {name=l108 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=MKNN W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=l109 lab=BN}
C {lab_pin.sym} 280 1020 0 0 {name=l110 lab=BP}
C {lab_pin.sym} 320 1050 0 0 {name=l111 lab=KS}
C {lab_pin.sym} 320 1020 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=MKEN W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 990 0 0 {name=l113 lab=KS}
C {lab_pin.sym} 580 1020 0 0 {name=l114 lab=ENI}
C {lab_pin.sym} 620 1050 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 620 1020 0 0 {name=l116 lab=VSS}
