v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {moolo_detect: tank amplitude detector} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=G1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=G2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=NDET}
C {opin.sym} -400 -120 0 0 {name=p8 lab=AMP_OK}
T {enable} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPEN1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDC}
T {EN is VDDL-level, re-levelled by 5 V devices, since VDDL reaches the 1.8 V rating} 40 -360 0 0 0.2 0.2 {}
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
T {IBIAS copies} 350 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -400 0 0 {name=MSD W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -430 0 0 {name=l17 lab=DET}
C {lab_pin.sym} 330 -400 0 0 {name=l18 lab=NDET}
C {lab_pin.sym} 370 -370 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 370 -400 0 0 {name=l20 lab=VSS}
T {unit of the bias block's diode, 10 uA each} 390 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MSR W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l21 lab=REF}
C {lab_pin.sym} 480 -400 0 0 {name=l22 lab=NDET}
C {lab_pin.sym} 520 -370 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -400 0 0 {name=MSP W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -430 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 630 -400 0 0 {name=l26 lab=NDET}
C {lab_pin.sym} 670 -370 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 670 -400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPB W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l29 lab=VDDC}
C {lab_pin.sym} 780 -400 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 820 -370 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 820 -400 0 0 {name=l32 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 950 -400 0 0 {name=MPBOFF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -430 0 0 {name=l33 lab=VDDC}
C {lab_pin.sym} 930 -400 0 0 {name=l34 lab=ENI}
C {lab_pin.sym} 970 -370 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 970 -400 0 0 {name=l36 lab=VDDC}
T {PMOS copies off while EN is low} 990 -360 0 0 0.2 0.2 {}
T {follower gate bias} 1150 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -400 0 0 {name=MGS W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -430 0 0 {name=l37 lab=VDDC}
C {lab_pin.sym} 1130 -400 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 1170 -370 0 0 {name=l39 lab=VGT}
C {lab_pin.sym} 1170 -400 0 0 {name=l40 lab=VDDC}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=RG1 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -430 0 0 {name=l41 lab=VGT}
C {lab_pin.sym} 1300 -370 0 0 {name=l42 lab=VG0}
C {lab_pin.sym} 1280 -400 0 0 {name=l43 lab=VSS}
T {about 4 uA, VG0 near 1.0 V} 1340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1450 -400 0 0 {name=RG2 W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1450 -430 0 0 {name=l44 lab=VG0}
C {lab_pin.sym} 1450 -370 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1430 -400 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MGOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l47 lab=VG0}
C {lab_pin.sym} 1580 -400 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1620 -370 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 -400 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 -400 0 0 {name=CG W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1750 -430 0 0 {name=l51 lab=VG0}
C {lab_pin.sym} 1750 -370 0 0 {name=l52 lab=VSS}
T {peak detector and replica} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC1 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l53 lab=G1}
C {lab_pin.sym} 0 30 0 0 {name=l54 lab=GA}
T {AC coupling, so VB drops out and no DC is drawn from the tank} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=CC2 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l55 lab=G2}
C {lab_pin.sym} 150 30 0 0 {name=l56 lab=GB}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RBA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l57 lab=VG0}
C {lab_pin.sym} 300 30 0 0 {name=l58 lab=GA}
C {lab_pin.sym} 280 0 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RBB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -30 0 0 {name=l60 lab=VG0}
C {lab_pin.sym} 450 30 0 0 {name=l61 lab=GB}
C {lab_pin.sym} 430 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MD1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l63 lab=FD}
C {lab_pin.sym} 580 0 0 0 {name=l64 lab=GA}
C {lab_pin.sym} 620 30 0 0 {name=l65 lab=HOLD}
C {lab_pin.sym} 620 0 0 0 {name=l66 lab=VSS}
T {low current density for detection gain, about 6 fF of gate} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MD2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l67 lab=FD}
C {lab_pin.sym} 730 0 0 0 {name=l68 lab=GB}
C {lab_pin.sym} 770 30 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} 770 0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MR1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l71 lab=FD}
C {lab_pin.sym} 880 0 0 0 {name=l72 lab=VG0}
C {lab_pin.sym} 920 30 0 0 {name=l73 lab=REF}
C {lab_pin.sym} 920 0 0 0 {name=l74 lab=VSS}
T {replica of the followers at zero amplitude} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MR2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l75 lab=FD}
C {lab_pin.sym} 1030 0 0 0 {name=l76 lab=VG0}
C {lab_pin.sym} 1070 30 0 0 {name=l77 lab=REF}
C {lab_pin.sym} 1070 0 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CHOLD W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l79 lab=HOLD}
C {lab_pin.sym} 1200 30 0 0 {name=l80 lab=VSS}
T {ripple under 10 mV at 10 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CREF W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 0 {name=l81 lab=REF}
C {lab_pin.sym} 1350 30 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MDH W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l83 lab=HOLD}
C {lab_pin.sym} 1480 0 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 1520 30 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l86 lab=VSS}
T {clears the old peak while EN is low} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=MDR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 0 {name=l87 lab=REF}
C {lab_pin.sym} 1630 0 0 0 {name=l88 lab=ENB}
C {lab_pin.sym} 1670 30 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1670 0 0 0 {name=l90 lab=VSS}
T {threshold and hysteresis} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RT1 W=1 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l91 lab=HOLD}
C {lab_pin.sym} 0 330 0 0 {name=l92 lab=TH1}
C {lab_pin.sym} -20 300 0 0 {name=l93 lab=VSS}
T {10 uA through RT1 and RT2 sets the trip near 0.12 V amplitude} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 300 0 0 {name=RT2 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 270 0 0 {name=l94 lab=TH1}
C {lab_pin.sym} 150 330 0 0 {name=l95 lab=DET}
C {lab_pin.sym} 130 300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MH W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l97 lab=TH1}
C {lab_pin.sym} 280 300 0 0 {name=l98 lab=CMP}
C {lab_pin.sym} 320 330 0 0 {name=l99 lab=DET}
C {lab_pin.sym} 320 300 0 0 {name=l100 lab=VSS}
T {shorts RT2 once tripped} 340 340 0 0 0.2 0.2 {}
T {comparator} 500 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPT W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l101 lab=VDDC}
C {lab_pin.sym} 480 300 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 520 330 0 0 {name=l103 lab=CT}
C {lab_pin.sym} 520 300 0 0 {name=l104 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 270 0 0 {name=l105 lab=CT}
C {lab_pin.sym} 630 300 0 0 {name=l106 lab=DET}
C {lab_pin.sym} 670 330 0 0 {name=l107 lab=D1}
C {lab_pin.sym} 670 300 0 0 {name=l108 lab=VDDC}
T {area for a few mV of offset} 690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MC2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l109 lab=CT}
C {lab_pin.sym} 780 300 0 0 {name=l110 lab=REF}
C {lab_pin.sym} 820 330 0 0 {name=l111 lab=O1}
C {lab_pin.sym} 820 300 0 0 {name=l112 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 650 450 0 0 {name=ML1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 420 0 0 {name=l113 lab=D1}
C {lab_pin.sym} 630 450 0 0 {name=l114 lab=D1}
C {lab_pin.sym} 670 480 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 670 450 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=ML2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l117 lab=O1}
C {lab_pin.sym} 780 450 0 0 {name=l118 lab=D1}
C {lab_pin.sym} 820 480 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 820 450 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 450 0 0 {name=MCS W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 420 0 0 {name=l121 lab=O2}
C {lab_pin.sym} 930 450 0 0 {name=l122 lab=O1}
C {lab_pin.sym} 970 480 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 970 450 0 0 {name=l124 lab=VSS}
T {twice ML2 at twice its current, so no systematic offset} 990 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 300 0 0 {name=MP2L W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 270 0 0 {name=l125 lab=VDDC}
C {lab_pin.sym} 930 300 0 0 {name=l126 lab=PB}
C {lab_pin.sym} 970 330 0 0 {name=l127 lab=O2}
C {lab_pin.sym} 970 300 0 0 {name=l128 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MRO1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 0 {name=l129 lab=O1}
C {lab_pin.sym} 1080 450 0 0 {name=l130 lab=ENB}
C {lab_pin.sym} 1120 480 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1120 450 0 0 {name=l132 lab=VSS}
T {reset while EN is low} 1140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MRO2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l133 lab=VDDC}
C {lab_pin.sym} 1080 300 0 0 {name=l134 lab=ENI}
C {lab_pin.sym} 1120 330 0 0 {name=l135 lab=O2}
C {lab_pin.sym} 1120 300 0 0 {name=l136 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=MPCMP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 270 0 0 {name=l137 lab=VDDC}
C {lab_pin.sym} 1230 300 0 0 {name=l138 lab=O2}
C {lab_pin.sym} 1270 330 0 0 {name=l139 lab=CMP}
C {lab_pin.sym} 1270 300 0 0 {name=l140 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=MNCMP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l141 lab=CMP}
C {lab_pin.sym} 1230 400 0 0 {name=l142 lab=O2}
C {lab_pin.sym} 1270 430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1270 400 0 0 {name=l144 lab=VSS}
T {VDDL output on 5 V devices} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 750 0 0 {name=MOA W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l145 lab=VDDL}
C {lab_pin.sym} -20 750 0 0 {name=l146 lab=EN}
C {lab_pin.sym} 20 780 0 0 {name=l147 lab=NOK}
C {lab_pin.sym} 20 750 0 0 {name=l148 lab=VDDL}
T {EN alone holds AMP_OK low, even with VDDC at 0 V} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 750 0 0 {name=MOB W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 720 0 0 {name=l149 lab=VDDL}
C {lab_pin.sym} 130 750 0 0 {name=l150 lab=CMP}
C {lab_pin.sym} 170 780 0 0 {name=l151 lab=NOK}
C {lab_pin.sym} 170 750 0 0 {name=l152 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 850 0 0 {name=MOC W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l153 lab=NOK}
C {lab_pin.sym} -20 850 0 0 {name=l154 lab=CMP}
C {lab_pin.sym} 20 880 0 0 {name=l155 lab=NX}
C {lab_pin.sym} 20 850 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 950 0 0 {name=MOD W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l157 lab=NX}
C {lab_pin.sym} -20 950 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 20 980 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 20 950 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 750 0 0 {name=MPOUT W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l161 lab=VDDL}
C {lab_pin.sym} 280 750 0 0 {name=l162 lab=NOK}
C {lab_pin.sym} 320 780 0 0 {name=l163 lab=AMP_OK}
C {lab_pin.sym} 320 750 0 0 {name=l164 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 850 0 0 {name=MNOUT W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l165 lab=AMP_OK}
C {lab_pin.sym} 280 850 0 0 {name=l166 lab=NOK}
C {lab_pin.sym} 320 880 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 320 850 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=CEB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 0 {name=lceb1 lab=ENB}
C {lab_pin.sym} -300 -370 0 0 {name=lceb2 lab=VSS}
T {absorbs the feedthrough of the VDDL edge} -260 -360 0 0 0.18 0.18 {}
T {fully-on 5 V nfets are 2 um long, since shorter ones give negative thermal noise in the kit model} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -150 0 0 {name=MFD W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 0 {name=l300 lab=VDDC}
C {lab_pin.sym} 1130 -150 0 0 {name=l301 lab=ENB}
C {lab_pin.sym} 1170 -120 0 0 {name=l302 lab=FD}
C {lab_pin.sym} 1170 -150 0 0 {name=l303 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -150 0 0 {name=MFDOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -180 0 0 {name=l304 lab=FD}
C {lab_pin.sym} 1330 -150 0 0 {name=l305 lab=ENB}
C {lab_pin.sym} 1370 -120 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 1370 -150 0 0 {name=l307 lab=VSS}
T {follower drains to ground while EN is low: the tank can still ring below ground at the gates after the disable, and this keeps the followers inside the 1.8 V rating} 1240 -90 0 0 0.2 0.2 {}
T {AMP_OK held through NOK's edges} 1000 650 0 0 0.3 0.3 {}
T {With VDDL at 1.6 V the 5 V output pair has a dead band, and AMP_OK floated there and was kicked past the rails by NOK. MPASS and MPD now drive it through every edge.} 1000 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 850 0 0 {name=MPASS W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=l400 lab=EN}
C {lab_pin.sym} 980 850 0 0 {name=l401 lab=CMP}
C {lab_pin.sym} 1020 880 0 0 {name=l402 lab=AMP_OK}
C {lab_pin.sym} 1020 850 0 0 {name=l403 lab=VSS}
T {passes EN while CMP is high, so AMP_OK follows EN down at the disable. W = 2 overcomes MPOUT within 1 ns} 1040 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 750 0 0 {name=MPD W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 720 0 0 {name=l404 lab=AMP_OK}
C {lab_pin.sym} 1130 750 0 0 {name=l405 lab=CMP}
C {lab_pin.sym} 1170 780 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 1170 750 0 0 {name=l407 lab=VDDL}
T {pulls AMP_OK below VDDL as CMP falls, ahead of NOK (sized as MPOUT)} 1190 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CAMP W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l408 lab=AMP_OK}
C {lab_pin.sym} 1000 1030 0 0 {name=l409 lab=VSS}
T {about 35 fF, takes MPASS's channel charge when CMP falls after a disable} 1040 1040 0 0 0.2 0.2 {}
