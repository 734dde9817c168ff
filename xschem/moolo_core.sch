v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDC}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=G1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=G2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=D1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=D2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=T1}
C {iopin.sym} -400 280 0 0 {name=p8 lab=T2}
C {opin.sym} -400 320 0 0 {name=p9 lab=IP}
C {opin.sym} -400 360 0 0 {name=p10 lab=IN}
C {opin.sym} -400 400 0 0 {name=p11 lab=QP}
C {opin.sym} -400 440 0 0 {name=p12 lab=QN}
C {ipin.sym} -400 480 0 0 {name=p13 lab=VCTRL}
C {ipin.sym} -400 520 0 0 {name=p14 lab=CODE0}
C {ipin.sym} -400 560 0 0 {name=p15 lab=CODE1}
C {ipin.sym} -400 600 0 0 {name=p16 lab=CODE2}
C {ipin.sym} -400 640 0 0 {name=p17 lab=CODE3}
C {ipin.sym} -400 680 0 0 {name=p18 lab=CODE4}
C {ipin.sym} -400 720 0 0 {name=p19 lab=CODE5}
C {ipin.sym} -400 760 0 0 {name=p20 lab=CODE6}
C {ipin.sym} -400 800 0 0 {name=p21 lab=CODE7}
T {oscillator pair} 0 -200 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=100 L=0.15 nf=10 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {gm for a start-up ratio of 2 at ss_hot} 40 40 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=100 L=0.15 nf=10 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {divide-by-two} 600 -200 0 0 0 0.25 0.25 {}
C {moolo_core_latch.sym} 700 0 0 0 {name=XA}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=VDDC}
C {lab_pin.sym} 600 20 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 600 40 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 600 60 0 0 {name=l12 lab=T2}
C {lab_pin.sym} 600 80 0 0 {name=l13 lab=QN}
C {lab_pin.sym} 600 100 0 0 {name=l14 lab=QP}
C {lab_pin.sym} 800 120 0 0 {name=l15 lab=IP}
C {lab_pin.sym} 800 140 0 0 {name=l16 lab=IN}
C {moolo_core_latch.sym} 1100 0 0 0 {name=XB}
C {lab_pin.sym} 1000 0 0 0 {name=l17 lab=VDDC}
C {lab_pin.sym} 1000 20 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1000 40 0 0 {name=l19 lab=T2}
C {lab_pin.sym} 1000 60 0 0 {name=l20 lab=T1}
C {lab_pin.sym} 1000 80 0 0 {name=l21 lab=IP}
C {lab_pin.sym} 1000 100 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1200 120 0 0 {name=l23 lab=QP}
C {lab_pin.sym} 1200 140 0 0 {name=l24 lab=QN}
T {B follows A by a quarter LO period, so I leads Q} 600 200 0 0 0 0.18 0.18 {}
T {varactors, three bias points to spread the C-V over VCTRL} 0 400 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCA1 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=G1}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=NVA1}
T {twice the varactor maximum} 40 640 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_var_lvt.sym} 80 800 0 0 {name=CVA1 model=cap_var_lvt W=14 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 80 770 0 0 {name=l47 lab=NVA1}
C {lab_pin.sym} 80 830 0 0 {name=l48 lab=VCTRL}
C {lab_pin.sym} 40 820 0 0 {name=l49 lab=VSS}
T {span for Kvco 20 to 60 MHz/V at the LO} 120 840 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 40 1000 0 0 {name=RVA1 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 40 970 0 0 {name=l50 lab=NVA1}
C {lab_pin.sym} 40 1030 0 0 {name=l51 lab=VV1}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=VSS}
T {about 20 kohm, well above the coupling reactance} 80 1040 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CCA2 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l53 lab=G1}
C {lab_pin.sym} 200 630 0 0 {name=l54 lab=NVA2}
C {sky130_fd_pr/cap_var_lvt.sym} 280 800 0 0 {name=CVA2 model=cap_var_lvt W=14 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l55 lab=NVA2}
C {lab_pin.sym} 280 830 0 0 {name=l56 lab=VCTRL}
C {lab_pin.sym} 240 820 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 1000 0 0 {name=RVA2 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 970 0 0 {name=l58 lab=NVA2}
C {lab_pin.sym} 240 1030 0 0 {name=l59 lab=VV2}
C {lab_pin.sym} 220 1000 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CCA3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l61 lab=G1}
C {lab_pin.sym} 400 630 0 0 {name=l62 lab=NVA3}
C {sky130_fd_pr/cap_var_lvt.sym} 480 800 0 0 {name=CVA3 model=cap_var_lvt W=14 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l63 lab=NVA3}
C {lab_pin.sym} 480 830 0 0 {name=l64 lab=VCTRL}
C {lab_pin.sym} 440 820 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 1000 0 0 {name=RVA3 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 970 0 0 {name=l66 lab=NVA3}
C {lab_pin.sym} 440 1030 0 0 {name=l67 lab=VV3}
C {lab_pin.sym} 420 1000 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CCB1 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=G2}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=NVB1}
C {sky130_fd_pr/cap_var_lvt.sym} 680 800 0 0 {name=CVB1 model=cap_var_lvt W=14 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l71 lab=NVB1}
C {lab_pin.sym} 680 830 0 0 {name=l72 lab=VCTRL}
C {lab_pin.sym} 640 820 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 1000 0 0 {name=RVB1 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 970 0 0 {name=l74 lab=NVB1}
C {lab_pin.sym} 640 1030 0 0 {name=l75 lab=VV1}
C {lab_pin.sym} 620 1000 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CCB2 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l77 lab=G2}
C {lab_pin.sym} 800 630 0 0 {name=l78 lab=NVB2}
C {sky130_fd_pr/cap_var_lvt.sym} 880 800 0 0 {name=CVB2 model=cap_var_lvt W=14 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l79 lab=NVB2}
C {lab_pin.sym} 880 830 0 0 {name=l80 lab=VCTRL}
C {lab_pin.sym} 840 820 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1000 0 0 {name=RVB2 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 970 0 0 {name=l82 lab=NVB2}
C {lab_pin.sym} 840 1030 0 0 {name=l83 lab=VV2}
C {lab_pin.sym} 820 1000 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CCB3 W=7.5 L=7.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l85 lab=G2}
C {lab_pin.sym} 1000 630 0 0 {name=l86 lab=NVB3}
C {sky130_fd_pr/cap_var_lvt.sym} 1080 800 0 0 {name=CVB3 model=cap_var_lvt W=14 L=0.5 VM=1 spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l87 lab=NVB3}
C {lab_pin.sym} 1080 830 0 0 {name=l88 lab=VCTRL}
C {lab_pin.sym} 1040 820 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1000 0 0 {name=RVB3 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 970 0 0 {name=l90 lab=NVB3}
C {lab_pin.sym} 1040 1030 0 0 {name=l91 lab=VV3}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=VSS}
T {bias ladder for the varactors and the bank's off state} 1400 400 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RD1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l93 lab=VDDC}
C {lab_pin.sym} 1400 630 0 0 {name=l94 lab=VV3}
C {lab_pin.sym} 1380 600 0 0 {name=l95 lab=VSS}
T {about 20 uA, taps at 1.5, 1.15, 0.65 V; the top tap plus the tank swing stays under the varactor rating} 1440 640 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1560 600 0 0 {name=RD2 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 570 0 0 {name=l96 lab=VV3}
C {lab_pin.sym} 1560 630 0 0 {name=l97 lab=VV2}
C {lab_pin.sym} 1540 600 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 600 0 0 {name=RD3 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 570 0 0 {name=l99 lab=VV2}
C {lab_pin.sym} 1720 630 0 0 {name=l100 lab=VV1}
C {lab_pin.sym} 1700 600 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1880 600 0 0 {name=RD4 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 570 0 0 {name=l102 lab=VV1}
C {lab_pin.sym} 1880 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1860 600 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CD1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l105 lab=VV3}
C {lab_pin.sym} 1400 830 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 800 0 0 {name=CD2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l107 lab=VV2}
C {lab_pin.sym} 1560 830 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 800 0 0 {name=CD3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l109 lab=VV1}
C {lab_pin.sym} 1720 830 0 0 {name=l110 lab=VSS}
T {capacitor bank: bit k is 2^k unit MIMs on each side} 0 1300 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CBA0 W=1.1 L=1.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l111 lab=G1}
C {lab_pin.sym} 0 1530 0 0 {name=l112 lab=XA0}
T {identical 1.1 um units keep every step monotonic} 40 1540 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CBB0 W=1.1 L=1.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l113 lab=G2}
C {lab_pin.sym} 200 1530 0 0 {name=l114 lab=XB0}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MSW0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l115 lab=XA0}
C {lab_pin.sym} 380 1500 0 0 {name=l116 lab=SW0}
C {lab_pin.sym} 420 1530 0 0 {name=l117 lab=XB0}
C {lab_pin.sym} 420 1500 0 0 {name=l118 lab=VSS}
T {0.5 um per unit, switch Q about 15} 440 1540 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MPA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l119 lab=XA0}
C {lab_pin.sym} 580 1500 0 0 {name=l120 lab=SW0}
C {lab_pin.sym} 620 1530 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=l122 lab=VSS}
T {DC path while on} 640 1540 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MPB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l123 lab=XB0}
C {lab_pin.sym} 780 1500 0 0 {name=l124 lab=SW0}
C {lab_pin.sym} 820 1530 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MUA0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l127 lab=XA0}
C {lab_pin.sym} 980 1500 0 0 {name=l128 lab=SW0}
C {lab_pin.sym} 1020 1470 0 0 {name=l129 lab=VV2}
C {lab_pin.sym} 1020 1500 0 0 {name=l130 lab=VDDC}
T {holds the off plates at 1.15 V, junctions reversed} 1040 1540 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MUB0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l131 lab=XB0}
C {lab_pin.sym} 1180 1500 0 0 {name=l132 lab=SW0}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=VV2}
C {lab_pin.sym} 1220 1500 0 0 {name=l134 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1400 0 0 {name=MI1P0 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l135 lab=NB0}
C {lab_pin.sym} 1380 1400 0 0 {name=l136 lab=CODE0}
C {lab_pin.sym} 1420 1370 0 0 {name=l137 lab=VDDC}
C {lab_pin.sym} 1420 1400 0 0 {name=l138 lab=VDDC}
T {drivers on VDDC; the VDDL input lands on 5 V devices, since VDDL reaches the 1.8 V rating, and their nfets are 2 um long, since shorter ones give negative thermal noise in the kit model} 1440 1440 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1600 0 0 {name=MI1N0 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l139 lab=NB0}
C {lab_pin.sym} 1380 1600 0 0 {name=l140 lab=CODE0}
C {lab_pin.sym} 1420 1630 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MI2P0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l143 lab=SW0}
C {lab_pin.sym} 1580 1400 0 0 {name=l144 lab=NB0}
C {lab_pin.sym} 1620 1370 0 0 {name=l145 lab=VDDC}
C {lab_pin.sym} 1620 1400 0 0 {name=l146 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MI2N0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l147 lab=SW0}
C {lab_pin.sym} 1580 1600 0 0 {name=l148 lab=NB0}
C {lab_pin.sym} 1620 1630 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CBA1 W=1.1 L=1.1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l151 lab=G1}
C {lab_pin.sym} 0 2030 0 0 {name=l152 lab=XA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=CBB1 W=1.1 L=1.1 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l153 lab=G2}
C {lab_pin.sym} 200 2030 0 0 {name=l154 lab=XB1}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MSW1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l155 lab=XA1}
C {lab_pin.sym} 380 2000 0 0 {name=l156 lab=SW1}
C {lab_pin.sym} 420 2030 0 0 {name=l157 lab=XB1}
C {lab_pin.sym} 420 2000 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l159 lab=XA1}
C {lab_pin.sym} 580 2000 0 0 {name=l160 lab=SW1}
C {lab_pin.sym} 620 2030 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 620 2000 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l163 lab=XB1}
C {lab_pin.sym} 780 2000 0 0 {name=l164 lab=SW1}
C {lab_pin.sym} 820 2030 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 820 2000 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MUA1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=l167 lab=XA1}
C {lab_pin.sym} 980 2000 0 0 {name=l168 lab=SW1}
C {lab_pin.sym} 1020 1970 0 0 {name=l169 lab=VV2}
C {lab_pin.sym} 1020 2000 0 0 {name=l170 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MUB1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 0 {name=l171 lab=XB1}
C {lab_pin.sym} 1180 2000 0 0 {name=l172 lab=SW1}
C {lab_pin.sym} 1220 1970 0 0 {name=l173 lab=VV2}
C {lab_pin.sym} 1220 2000 0 0 {name=l174 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1900 0 0 {name=MI1P1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1930 0 0 {name=l175 lab=NB1}
C {lab_pin.sym} 1380 1900 0 0 {name=l176 lab=CODE1}
C {lab_pin.sym} 1420 1870 0 0 {name=l177 lab=VDDC}
C {lab_pin.sym} 1420 1900 0 0 {name=l178 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2100 0 0 {name=MI1N1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l179 lab=NB1}
C {lab_pin.sym} 1380 2100 0 0 {name=l180 lab=CODE1}
C {lab_pin.sym} 1420 2130 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1420 2100 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MI2P1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1930 0 0 {name=l183 lab=SW1}
C {lab_pin.sym} 1580 1900 0 0 {name=l184 lab=NB1}
C {lab_pin.sym} 1620 1870 0 0 {name=l185 lab=VDDC}
C {lab_pin.sym} 1620 1900 0 0 {name=l186 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MI2N1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l187 lab=SW1}
C {lab_pin.sym} 1580 2100 0 0 {name=l188 lab=NB1}
C {lab_pin.sym} 1620 2130 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1620 2100 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=CBA2 W=1.1 L=1.1 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l191 lab=G1}
C {lab_pin.sym} 0 2530 0 0 {name=l192 lab=XA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2500 0 0 {name=CBB2 W=1.1 L=1.1 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2470 0 0 {name=l193 lab=G2}
C {lab_pin.sym} 200 2530 0 0 {name=l194 lab=XB2}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=MSW2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l195 lab=XA2}
C {lab_pin.sym} 380 2500 0 0 {name=l196 lab=SW2}
C {lab_pin.sym} 420 2530 0 0 {name=l197 lab=XB2}
C {lab_pin.sym} 420 2500 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2470 0 0 {name=l199 lab=XA2}
C {lab_pin.sym} 580 2500 0 0 {name=l200 lab=SW2}
C {lab_pin.sym} 620 2530 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 620 2500 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2470 0 0 {name=l203 lab=XB2}
C {lab_pin.sym} 780 2500 0 0 {name=l204 lab=SW2}
C {lab_pin.sym} 820 2530 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 820 2500 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2500 0 0 {name=MUA2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2530 0 0 {name=l207 lab=XA2}
C {lab_pin.sym} 980 2500 0 0 {name=l208 lab=SW2}
C {lab_pin.sym} 1020 2470 0 0 {name=l209 lab=VV2}
C {lab_pin.sym} 1020 2500 0 0 {name=l210 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=MUB2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 0 {name=l211 lab=XB2}
C {lab_pin.sym} 1180 2500 0 0 {name=l212 lab=SW2}
C {lab_pin.sym} 1220 2470 0 0 {name=l213 lab=VV2}
C {lab_pin.sym} 1220 2500 0 0 {name=l214 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2400 0 0 {name=MI1P2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l215 lab=NB2}
C {lab_pin.sym} 1380 2400 0 0 {name=l216 lab=CODE2}
C {lab_pin.sym} 1420 2370 0 0 {name=l217 lab=VDDC}
C {lab_pin.sym} 1420 2400 0 0 {name=l218 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2600 0 0 {name=MI1N2 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2570 0 0 {name=l219 lab=NB2}
C {lab_pin.sym} 1380 2600 0 0 {name=l220 lab=CODE2}
C {lab_pin.sym} 1420 2630 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1420 2600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=MI2P2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l223 lab=SW2}
C {lab_pin.sym} 1580 2400 0 0 {name=l224 lab=NB2}
C {lab_pin.sym} 1620 2370 0 0 {name=l225 lab=VDDC}
C {lab_pin.sym} 1620 2400 0 0 {name=l226 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=MI2N2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l227 lab=SW2}
C {lab_pin.sym} 1580 2600 0 0 {name=l228 lab=NB2}
C {lab_pin.sym} 1620 2630 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1620 2600 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CBA3 W=1.1 L=1.1 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l231 lab=G1}
C {lab_pin.sym} 0 3030 0 0 {name=l232 lab=XA3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3000 0 0 {name=CBB3 W=1.1 L=1.1 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 0 {name=l233 lab=G2}
C {lab_pin.sym} 200 3030 0 0 {name=l234 lab=XB3}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MSW3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l235 lab=XA3}
C {lab_pin.sym} 380 3000 0 0 {name=l236 lab=SW3}
C {lab_pin.sym} 420 3030 0 0 {name=l237 lab=XB3}
C {lab_pin.sym} 420 3000 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MPA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l239 lab=XA3}
C {lab_pin.sym} 580 3000 0 0 {name=l240 lab=SW3}
C {lab_pin.sym} 620 3030 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 620 3000 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MPB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l243 lab=XB3}
C {lab_pin.sym} 780 3000 0 0 {name=l244 lab=SW3}
C {lab_pin.sym} 820 3030 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 820 3000 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3000 0 0 {name=MUA3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3030 0 0 {name=l247 lab=XA3}
C {lab_pin.sym} 980 3000 0 0 {name=l248 lab=SW3}
C {lab_pin.sym} 1020 2970 0 0 {name=l249 lab=VV2}
C {lab_pin.sym} 1020 3000 0 0 {name=l250 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MUB3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l251 lab=XB3}
C {lab_pin.sym} 1180 3000 0 0 {name=l252 lab=SW3}
C {lab_pin.sym} 1220 2970 0 0 {name=l253 lab=VV2}
C {lab_pin.sym} 1220 3000 0 0 {name=l254 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2900 0 0 {name=MI1P3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2930 0 0 {name=l255 lab=NB3}
C {lab_pin.sym} 1380 2900 0 0 {name=l256 lab=CODE3}
C {lab_pin.sym} 1420 2870 0 0 {name=l257 lab=VDDC}
C {lab_pin.sym} 1420 2900 0 0 {name=l258 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3100 0 0 {name=MI1N3 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 0 {name=l259 lab=NB3}
C {lab_pin.sym} 1380 3100 0 0 {name=l260 lab=CODE3}
C {lab_pin.sym} 1420 3130 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1420 3100 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2900 0 0 {name=MI2P3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 0 {name=l263 lab=SW3}
C {lab_pin.sym} 1580 2900 0 0 {name=l264 lab=NB3}
C {lab_pin.sym} 1620 2870 0 0 {name=l265 lab=VDDC}
C {lab_pin.sym} 1620 2900 0 0 {name=l266 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3100 0 0 {name=MI2N3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3070 0 0 {name=l267 lab=SW3}
C {lab_pin.sym} 1580 3100 0 0 {name=l268 lab=NB3}
C {lab_pin.sym} 1620 3130 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 1620 3100 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3500 0 0 {name=CBA4 W=1.1 L=1.1 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l271 lab=G1}
C {lab_pin.sym} 0 3530 0 0 {name=l272 lab=XA4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3500 0 0 {name=CBB4 W=1.1 L=1.1 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3470 0 0 {name=l273 lab=G2}
C {lab_pin.sym} 200 3530 0 0 {name=l274 lab=XB4}
C {sky130_fd_pr/nfet_01v8.sym} 400 3500 0 0 {name=MSW4 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3470 0 0 {name=l275 lab=XA4}
C {lab_pin.sym} 380 3500 0 0 {name=l276 lab=SW4}
C {lab_pin.sym} 420 3530 0 0 {name=l277 lab=XB4}
C {lab_pin.sym} 420 3500 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 3500 0 0 {name=MPA4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3470 0 0 {name=l279 lab=XA4}
C {lab_pin.sym} 580 3500 0 0 {name=l280 lab=SW4}
C {lab_pin.sym} 620 3530 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 620 3500 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3500 0 0 {name=MPB4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3470 0 0 {name=l283 lab=XB4}
C {lab_pin.sym} 780 3500 0 0 {name=l284 lab=SW4}
C {lab_pin.sym} 820 3530 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 820 3500 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3500 0 0 {name=MUA4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3530 0 0 {name=l287 lab=XA4}
C {lab_pin.sym} 980 3500 0 0 {name=l288 lab=SW4}
C {lab_pin.sym} 1020 3470 0 0 {name=l289 lab=VV2}
C {lab_pin.sym} 1020 3500 0 0 {name=l290 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3500 0 0 {name=MUB4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3530 0 0 {name=l291 lab=XB4}
C {lab_pin.sym} 1180 3500 0 0 {name=l292 lab=SW4}
C {lab_pin.sym} 1220 3470 0 0 {name=l293 lab=VV2}
C {lab_pin.sym} 1220 3500 0 0 {name=l294 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 3400 0 0 {name=MI1P4 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3430 0 0 {name=l295 lab=NB4}
C {lab_pin.sym} 1380 3400 0 0 {name=l296 lab=CODE4}
C {lab_pin.sym} 1420 3370 0 0 {name=l297 lab=VDDC}
C {lab_pin.sym} 1420 3400 0 0 {name=l298 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 3600 0 0 {name=MI1N4 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 0 {name=l299 lab=NB4}
C {lab_pin.sym} 1380 3600 0 0 {name=l300 lab=CODE4}
C {lab_pin.sym} 1420 3630 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1420 3600 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3400 0 0 {name=MI2P4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3430 0 0 {name=l303 lab=SW4}
C {lab_pin.sym} 1580 3400 0 0 {name=l304 lab=NB4}
C {lab_pin.sym} 1620 3370 0 0 {name=l305 lab=VDDC}
C {lab_pin.sym} 1620 3400 0 0 {name=l306 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MI2N4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l307 lab=SW4}
C {lab_pin.sym} 1580 3600 0 0 {name=l308 lab=NB4}
C {lab_pin.sym} 1620 3630 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1620 3600 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4000 0 0 {name=CBA5 W=1.1 L=1.1 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l311 lab=G1}
C {lab_pin.sym} 0 4030 0 0 {name=l312 lab=XA5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4000 0 0 {name=CBB5 W=1.1 L=1.1 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3970 0 0 {name=l313 lab=G2}
C {lab_pin.sym} 200 4030 0 0 {name=l314 lab=XB5}
C {sky130_fd_pr/nfet_01v8.sym} 400 4000 0 0 {name=MSW5 W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=l315 lab=XA5}
C {lab_pin.sym} 380 4000 0 0 {name=l316 lab=SW5}
C {lab_pin.sym} 420 4030 0 0 {name=l317 lab=XB5}
C {lab_pin.sym} 420 4000 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 4000 0 0 {name=MPA5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3970 0 0 {name=l319 lab=XA5}
C {lab_pin.sym} 580 4000 0 0 {name=l320 lab=SW5}
C {lab_pin.sym} 620 4030 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 620 4000 0 0 {name=l322 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 4000 0 0 {name=MPB5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3970 0 0 {name=l323 lab=XB5}
C {lab_pin.sym} 780 4000 0 0 {name=l324 lab=SW5}
C {lab_pin.sym} 820 4030 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 820 4000 0 0 {name=l326 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4000 0 0 {name=MUA5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4030 0 0 {name=l327 lab=XA5}
C {lab_pin.sym} 980 4000 0 0 {name=l328 lab=SW5}
C {lab_pin.sym} 1020 3970 0 0 {name=l329 lab=VV2}
C {lab_pin.sym} 1020 4000 0 0 {name=l330 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4000 0 0 {name=MUB5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4030 0 0 {name=l331 lab=XB5}
C {lab_pin.sym} 1180 4000 0 0 {name=l332 lab=SW5}
C {lab_pin.sym} 1220 3970 0 0 {name=l333 lab=VV2}
C {lab_pin.sym} 1220 4000 0 0 {name=l334 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 3900 0 0 {name=MI1P5 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 3930 0 0 {name=l335 lab=NB5}
C {lab_pin.sym} 1380 3900 0 0 {name=l336 lab=CODE5}
C {lab_pin.sym} 1420 3870 0 0 {name=l337 lab=VDDC}
C {lab_pin.sym} 1420 3900 0 0 {name=l338 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4100 0 0 {name=MI1N5 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 4070 0 0 {name=l339 lab=NB5}
C {lab_pin.sym} 1380 4100 0 0 {name=l340 lab=CODE5}
C {lab_pin.sym} 1420 4130 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 1420 4100 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3900 0 0 {name=MI2P5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3930 0 0 {name=l343 lab=SW5}
C {lab_pin.sym} 1580 3900 0 0 {name=l344 lab=NB5}
C {lab_pin.sym} 1620 3870 0 0 {name=l345 lab=VDDC}
C {lab_pin.sym} 1620 3900 0 0 {name=l346 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4100 0 0 {name=MI2N5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4070 0 0 {name=l347 lab=SW5}
C {lab_pin.sym} 1580 4100 0 0 {name=l348 lab=NB5}
C {lab_pin.sym} 1620 4130 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 1620 4100 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4500 0 0 {name=CBA6 W=1.1 L=1.1 MF=64 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l351 lab=G1}
C {lab_pin.sym} 0 4530 0 0 {name=l352 lab=XA6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4500 0 0 {name=CBB6 W=1.1 L=1.1 MF=64 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 4470 0 0 {name=l353 lab=G2}
C {lab_pin.sym} 200 4530 0 0 {name=l354 lab=XB6}
C {sky130_fd_pr/nfet_01v8.sym} 400 4500 0 0 {name=MSW6 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4470 0 0 {name=l355 lab=XA6}
C {lab_pin.sym} 380 4500 0 0 {name=l356 lab=SW6}
C {lab_pin.sym} 420 4530 0 0 {name=l357 lab=XB6}
C {lab_pin.sym} 420 4500 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 4500 0 0 {name=MPA6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4470 0 0 {name=l359 lab=XA6}
C {lab_pin.sym} 580 4500 0 0 {name=l360 lab=SW6}
C {lab_pin.sym} 620 4530 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 620 4500 0 0 {name=l362 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 4500 0 0 {name=MPB6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4470 0 0 {name=l363 lab=XB6}
C {lab_pin.sym} 780 4500 0 0 {name=l364 lab=SW6}
C {lab_pin.sym} 820 4530 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 820 4500 0 0 {name=l366 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4500 0 0 {name=MUA6 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 4530 0 0 {name=l367 lab=XA6}
C {lab_pin.sym} 980 4500 0 0 {name=l368 lab=SW6}
C {lab_pin.sym} 1020 4470 0 0 {name=l369 lab=VV2}
C {lab_pin.sym} 1020 4500 0 0 {name=l370 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4500 0 0 {name=MUB6 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4530 0 0 {name=l371 lab=XB6}
C {lab_pin.sym} 1180 4500 0 0 {name=l372 lab=SW6}
C {lab_pin.sym} 1220 4470 0 0 {name=l373 lab=VV2}
C {lab_pin.sym} 1220 4500 0 0 {name=l374 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 4400 0 0 {name=MI1P6 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 4430 0 0 {name=l375 lab=NB6}
C {lab_pin.sym} 1380 4400 0 0 {name=l376 lab=CODE6}
C {lab_pin.sym} 1420 4370 0 0 {name=l377 lab=VDDC}
C {lab_pin.sym} 1420 4400 0 0 {name=l378 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 4600 0 0 {name=MI1N6 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 4570 0 0 {name=l379 lab=NB6}
C {lab_pin.sym} 1380 4600 0 0 {name=l380 lab=CODE6}
C {lab_pin.sym} 1420 4630 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 1420 4600 0 0 {name=l382 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4400 0 0 {name=MI2P6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4430 0 0 {name=l383 lab=SW6}
C {lab_pin.sym} 1580 4400 0 0 {name=l384 lab=NB6}
C {lab_pin.sym} 1620 4370 0 0 {name=l385 lab=VDDC}
C {lab_pin.sym} 1620 4400 0 0 {name=l386 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4600 0 0 {name=MI2N6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4570 0 0 {name=l387 lab=SW6}
C {lab_pin.sym} 1580 4600 0 0 {name=l388 lab=NB6}
C {lab_pin.sym} 1620 4630 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 1620 4600 0 0 {name=l390 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5000 0 0 {name=CBA7 W=1.1 L=1.1 MF=128 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l391 lab=G1}
C {lab_pin.sym} 0 5030 0 0 {name=l392 lab=XA7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 5000 0 0 {name=CBB7 W=1.1 L=1.1 MF=128 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 4970 0 0 {name=l393 lab=G2}
C {lab_pin.sym} 200 5030 0 0 {name=l394 lab=XB7}
C {sky130_fd_pr/nfet_01v8.sym} 400 5000 0 0 {name=MSW7 W=64 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4970 0 0 {name=l395 lab=XA7}
C {lab_pin.sym} 380 5000 0 0 {name=l396 lab=SW7}
C {lab_pin.sym} 420 5030 0 0 {name=l397 lab=XB7}
C {lab_pin.sym} 420 5000 0 0 {name=l398 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 5000 0 0 {name=MPA7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4970 0 0 {name=l399 lab=XA7}
C {lab_pin.sym} 580 5000 0 0 {name=l400 lab=SW7}
C {lab_pin.sym} 620 5030 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 620 5000 0 0 {name=l402 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 5000 0 0 {name=MPB7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4970 0 0 {name=l403 lab=XB7}
C {lab_pin.sym} 780 5000 0 0 {name=l404 lab=SW7}
C {lab_pin.sym} 820 5030 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 820 5000 0 0 {name=l406 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 5000 0 0 {name=MUA7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 5030 0 0 {name=l407 lab=XA7}
C {lab_pin.sym} 980 5000 0 0 {name=l408 lab=SW7}
C {lab_pin.sym} 1020 4970 0 0 {name=l409 lab=VV2}
C {lab_pin.sym} 1020 5000 0 0 {name=l410 lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5000 0 0 {name=MUB7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 5030 0 0 {name=l411 lab=XB7}
C {lab_pin.sym} 1180 5000 0 0 {name=l412 lab=SW7}
C {lab_pin.sym} 1220 4970 0 0 {name=l413 lab=VV2}
C {lab_pin.sym} 1220 5000 0 0 {name=l414 lab=VDDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 4900 0 0 {name=MI1P7 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 4930 0 0 {name=l415 lab=NB7}
C {lab_pin.sym} 1380 4900 0 0 {name=l416 lab=CODE7}
C {lab_pin.sym} 1420 4870 0 0 {name=l417 lab=VDDC}
C {lab_pin.sym} 1420 4900 0 0 {name=l418 lab=VDDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 5100 0 0 {name=MI1N7 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 5070 0 0 {name=l419 lab=NB7}
C {lab_pin.sym} 1380 5100 0 0 {name=l420 lab=CODE7}
C {lab_pin.sym} 1420 5130 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 1420 5100 0 0 {name=l422 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4900 0 0 {name=MI2P7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4930 0 0 {name=l423 lab=SW7}
C {lab_pin.sym} 1580 4900 0 0 {name=l424 lab=NB7}
C {lab_pin.sym} 1620 4870 0 0 {name=l425 lab=VDDC}
C {lab_pin.sym} 1620 4900 0 0 {name=l426 lab=VDDC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 5100 0 0 {name=MI2N7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 5070 0 0 {name=l427 lab=SW7}
C {lab_pin.sym} 1580 5100 0 0 {name=l428 lab=NB7}
C {lab_pin.sym} 1620 5130 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 1620 5100 0 0 {name=l430 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 5400 0 0 {name=CLIP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 5370 0 0 {name=ltCLIP lab=IP}
C {lab_pin.sym} 800 5430 0 0 {name=lbCLIP lab=VSS}
T {100 fF sets the latch self-oscillation near half the tank frequency, so the divider locks at ff_hot} 840 5440 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5400 0 0 {name=CLIN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 5370 0 0 {name=ltCLIN lab=IN}
C {lab_pin.sym} 1200 5430 0 0 {name=lbCLIN lab=VSS}
T {100 fF sets the latch self-oscillation near half the tank frequency, so the divider locks at ff_hot} 1240 5440 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 5400 0 0 {name=CLQP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 5370 0 0 {name=ltCLQP lab=QP}
C {lab_pin.sym} 1600 5430 0 0 {name=lbCLQP lab=VSS}
T {100 fF sets the latch self-oscillation near half the tank frequency, so the divider locks at ff_hot} 1640 5440 0 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 5400 0 0 {name=CLQN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 5370 0 0 {name=ltCLQN lab=QN}
C {lab_pin.sym} 2000 5430 0 0 {name=lbCLQN lab=VSS}
T {100 fF sets the latch self-oscillation near half the tank frequency, so the divider locks at ff_hot} 2040 5440 0 0 0 0.18 0.18 {}
