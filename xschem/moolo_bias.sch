v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=NBIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN_CORE}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VB_FAST}
C {opin.sym} -400 200 0 0 {name=p6 lab=VB}
C {opin.sym} -400 240 0 0 {name=p7 lab=NDET}
T {enable buffers} 0 -200 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MENP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDC}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=EN_CORE}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDC}
T {VDDL inputs on 5 V devices: VDDL reaches the 1.8 V rating} 40 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MENN1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=EN_CORE}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MENP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=VDDC}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MENN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MFSP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=VDDC}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=VB_FAST}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=FASTB}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MFSN1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=FASTB}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=VB_FAST}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MFSP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=VDDC}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=FASTB}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=FAST}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MFSN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=FAST}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=FASTB}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CFB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=FASTB}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=VSS}
T {absorbs the feedthrough of the VDDL edge} 840 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CEB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1000 30 0 0 {name=l36 lab=VSS}
T {stack replica: load units, a latch device and a pair finger in series} 0 200 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MRON W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l37 lab=VDDC}
C {lab_pin.sym} -20 350 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 20 380 0 0 {name=l39 lab=RTOP}
C {lab_pin.sym} 20 350 0 0 {name=l40 lab=VDDC}
T {header, off with the core} 40 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 350 0 0 {name=RR1 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 320 0 0 {name=l41 lab=RTOP}
C {lab_pin.sym} 200 380 0 0 {name=l42 lab=R1}
C {lab_pin.sym} 180 350 0 0 {name=l43 lab=VSS}
T {R_L units, so VB follows the loads and VDDC} 240 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 300 350 0 0 {name=RR2 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 320 0 0 {name=l44 lab=R1}
C {lab_pin.sym} 300 380 0 0 {name=l45 lab=R2}
C {lab_pin.sym} 280 350 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 350 0 0 {name=RR3 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 320 0 0 {name=l47 lab=R2}
C {lab_pin.sym} 400 380 0 0 {name=l48 lab=R3}
C {lab_pin.sym} 380 350 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 350 0 0 {name=RR4 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 320 0 0 {name=l50 lab=R3}
C {lab_pin.sym} 500 380 0 0 {name=l51 lab=R4}
C {lab_pin.sym} 480 350 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 350 0 0 {name=RR5 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 320 0 0 {name=l53 lab=R4}
C {lab_pin.sym} 600 380 0 0 {name=l54 lab=R5}
C {lab_pin.sym} 580 350 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 350 0 0 {name=RR6 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 320 0 0 {name=l56 lab=R5}
C {lab_pin.sym} 700 380 0 0 {name=l57 lab=LR}
C {lab_pin.sym} 680 350 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=MLR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l59 lab=LR}
C {lab_pin.sym} -20 550 0 0 {name=l60 lab=LR}
C {lab_pin.sym} 20 580 0 0 {name=l61 lab=VBR}
C {lab_pin.sym} 20 550 0 0 {name=l62 lab=VSS}
T {latch device, as in the divider} 40 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l63 lab=VBR}
C {lab_pin.sym} 180 550 0 0 {name=l64 lab=VBR}
C {lab_pin.sym} 220 580 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 220 550 0 0 {name=l66 lab=VSS}
T {pair device at 2.5x its finger density, VB above the start threshold} 240 590 0 0 0.18 0.18 {}
T {VB filter and fast start} 0 750 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 0 0 {name=RF W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 820 0 0 {name=l67 lab=VBR}
C {lab_pin.sym} 0 880 0 0 {name=l68 lab=VB}
C {lab_pin.sym} -20 850 0 0 {name=l69 lab=VSS}
T {700 kohm, 19 kHz with CF} 40 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 850 0 0 {name=CF1 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l70 lab=VB}
C {lab_pin.sym} 200 880 0 0 {name=l71 lab=VSS}
T {12 pF in six: RF's own noise at 1 MHz sets the VB term of the phase noise} 240 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 850 0 0 {name=CF2 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l72 lab=VB}
C {lab_pin.sym} 400 880 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CF3 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=lcft3 lab=VB}
C {lab_pin.sym} 200 1030 0 0 {name=lcfb3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CF4 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=lcft4 lab=VB}
C {lab_pin.sym} 400 1030 0 0 {name=lcfb4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1150 0 0 {name=CF5 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1120 0 0 {name=lcft5 lab=VB}
C {lab_pin.sym} 200 1180 0 0 {name=lcfb5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1150 0 0 {name=CF6 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 1120 0 0 {name=lcft6 lab=VB}
C {lab_pin.sym} 400 1180 0 0 {name=lcfb6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 850 0 0 {name=MFAST W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l74 lab=VBR}
C {lab_pin.sym} 580 850 0 0 {name=l75 lab=FAST}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=VB}
C {lab_pin.sym} 620 850 0 0 {name=l77 lab=VSS}
T {lvt and wide: still on with VB near 0.8 V at ss_cold} 640 890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MVBOFF W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l78 lab=VB}
C {lab_pin.sym} 780 850 0 0 {name=l79 lab=ENB}
C {lab_pin.sym} 820 880 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 820 850 0 0 {name=l81 lab=VSS}
T {holds VB at 0 V while the core is off; weak, so the core current falls over about 100 ns and the LDO is not left with a sudden load release} 840 890 0 0 0.18 0.18 {}
T {IBIAS copy for the detector} 0 1700 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1850 0 0 {name=MCOPY W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l82 lab=PDIODE}
C {lab_pin.sym} -20 1850 0 0 {name=l83 lab=NBIAS}
C {lab_pin.sym} 20 1880 0 0 {name=l84 lab=CSW}
C {lab_pin.sym} 20 1850 0 0 {name=l85 lab=VSS}
T {unit of the LDO input diode} 40 1890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1850 0 0 {name=MCSW W=10 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1820 0 0 {name=l86 lab=CSW}
C {lab_pin.sym} 180 1850 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 220 1880 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 220 1850 0 0 {name=l89 lab=VSS}
T {5 V: CSW follows NBIAS while the core is off} 240 1890 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1850 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1820 0 0 {name=l90 lab=VDDC}
C {lab_pin.sym} 380 1850 0 0 {name=l91 lab=PDIODE}
C {lab_pin.sym} 420 1880 0 0 {name=l92 lab=PDIODE}
C {lab_pin.sym} 420 1850 0 0 {name=l93 lab=VDDC}
T {10 uA p unit} 440 1890 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1850 0 0 {name=MPOFF W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1820 0 0 {name=l94 lab=VDDC}
C {lab_pin.sym} 580 1850 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 620 1880 0 0 {name=l96 lab=PDIODE}
C {lab_pin.sym} 620 1850 0 0 {name=l97 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 800 1850 0 0 {name=MPDET W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1820 0 0 {name=l98 lab=VDDC}
C {lab_pin.sym} 780 1850 0 0 {name=l99 lab=PDIODE}
C {lab_pin.sym} 820 1880 0 0 {name=l100 lab=NDET}
C {lab_pin.sym} 820 1850 0 0 {name=l101 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1850 0 0 {name=MDET W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 0 {name=l102 lab=NDET}
C {lab_pin.sym} 980 1850 0 0 {name=l103 lab=NDET}
C {lab_pin.sym} 1020 1880 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1020 1850 0 0 {name=l105 lab=VSS}
T {detector bias diode} 1040 1890 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1850 0 0 {name=MDETOFF W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l106 lab=NDET}
C {lab_pin.sym} 1180 1850 0 0 {name=l107 lab=ENB}
C {lab_pin.sym} 1220 1880 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1220 1850 0 0 {name=l109 lab=VSS}
T {fully-on 5 V nfets are 2 um long, since shorter ones give negative thermal noise in the kit model} 40 -300 0 0 0.18 0.18 {}
T {fast replica: four units of each replica device, on only with VB_FAST, so the filter charges in time. A device four times as wide falls in another model bin and sat 1.5 % low at ss_hot} 0 1200 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MRONF W=4 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=lfr1 lab=VDDC}
C {lab_pin.sym} -20 1350 0 0 {name=lfr2 lab=FASTB}
C {lab_pin.sym} 20 1380 0 0 {name=lfr3 lab=RTOPF}
C {lab_pin.sym} 20 1350 0 0 {name=lfr4 lab=VDDC}
T {header, on with VB_FAST} 40 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 200 1350 0 0 {name=RRF1 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 200 1320 0 0 {name=lfr5 lab=RTOPF}
C {lab_pin.sym} 200 1380 0 0 {name=lfr6 lab=RF1}
C {lab_pin.sym} 180 1350 0 0 {name=lfr7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1350 0 0 {name=RRF2 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 1320 0 0 {name=lfr8 lab=RF1}
C {lab_pin.sym} 300 1380 0 0 {name=lfr9 lab=RF2}
C {lab_pin.sym} 280 1350 0 0 {name=lfr10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1350 0 0 {name=RRF3 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 400 1320 0 0 {name=lfr11 lab=RF2}
C {lab_pin.sym} 400 1380 0 0 {name=lfr12 lab=RF3}
C {lab_pin.sym} 380 1350 0 0 {name=lfr13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 1350 0 0 {name=RRF4 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 500 1320 0 0 {name=lfr14 lab=RF3}
C {lab_pin.sym} 500 1380 0 0 {name=lfr15 lab=RF4}
C {lab_pin.sym} 480 1350 0 0 {name=lfr16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1350 0 0 {name=RRF5 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 600 1320 0 0 {name=lfr17 lab=RF4}
C {lab_pin.sym} 600 1380 0 0 {name=lfr18 lab=RF5}
C {lab_pin.sym} 580 1350 0 0 {name=lfr19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1350 0 0 {name=RRF6 W=1.6 L=2.5 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 700 1320 0 0 {name=lfr20 lab=RF5}
C {lab_pin.sym} 700 1380 0 0 {name=lfr21 lab=LRF}
C {lab_pin.sym} 680 1350 0 0 {name=lfr22 lab=VSS}
T {four R_L units in parallel at each step} 240 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1550 0 0 {name=MLRF W=2 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=lfr23 lab=LRF}
C {lab_pin.sym} -20 1550 0 0 {name=lfr24 lab=LRF}
C {lab_pin.sym} 20 1580 0 0 {name=lfr25 lab=VBRF}
C {lab_pin.sym} 20 1550 0 0 {name=lfr26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1550 0 0 {name=MPRF W=4 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1520 0 0 {name=lfr27 lab=VBRF}
C {lab_pin.sym} 180 1550 0 0 {name=lfr28 lab=VBRF}
C {lab_pin.sym} 220 1580 0 0 {name=lfr29 lab=VSS}
C {lab_pin.sym} 220 1550 0 0 {name=lfr30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1550 0 0 {name=MFASTF W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1520 0 0 {name=lfr31 lab=VBRF}
C {lab_pin.sym} 380 1550 0 0 {name=lfr32 lab=FAST}
C {lab_pin.sym} 420 1580 0 0 {name=lfr33 lab=VB}
C {lab_pin.sym} 420 1550 0 0 {name=lfr34 lab=VSS}
T {same current density as the replica, so VBRF settles at VBR} 40 1590 0 0 0.18 0.18 {}
