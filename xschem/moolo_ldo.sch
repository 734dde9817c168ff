v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 120 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ENB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=FAST}
C {ipin.sym} -400 280 0 0 {name=p8 lab=FASTB}
C {opin.sym} -400 320 0 0 {name=p9 lab=VDDC}
C {ipin.sym} -400 360 0 0 {name=p10 lab=SENSE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=IBIAS}
T {pin switch, body on the pin, off in power-down; wide, so the pin discharges fast at wake} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M2 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=NBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=NCAS}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=NX}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {input cascode, the pin sees only 1/gm of M3} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=NX}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {IBIAS input diode, NBIAS copies use this W/L} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=NBIAS}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {NBIAS to VSS in power-down} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M5 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=PK}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VIN}
T {cascode bias, NBIAS plus 0.6 V} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M6 W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=PK}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=NCAS}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=R1 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 370 0 0 {name=l25 lab=NCAS}
C {lab_pin.sym} 500 430 0 0 {name=l26 lab=NCD}
C {lab_pin.sym} 480 400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M7 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l28 lab=NCD}
C {lab_pin.sym} 980 400 0 0 {name=l29 lab=NCD}
C {lab_pin.sym} 1020 430 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 1480 400 0 0 {name=l33 lab=END}
C {lab_pin.sym} 1520 430 0 0 {name=l34 lab=NCAS}
C {lab_pin.sym} 1520 400 0 0 {name=l35 lab=VIN}
T {holds NCAS up from EN to END, so M2 and M10 conduct before the p mirror runs} 1540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=M9 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l36 lab=NY}
C {lab_pin.sym} 1980 400 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 2020 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l39 lab=VSS}
T {copy to the p mirror} 2040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M10 W=5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l40 lab=PC}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=NCAS}
C {lab_pin.sym} 20 830 0 0 {name=l42 lab=NY}
C {lab_pin.sym} 20 800 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 800 0 0 {name=M11 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l44 lab=VIN}
C {lab_pin.sym} 480 800 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 520 830 0 0 {name=l46 lab=PY}
C {lab_pin.sym} 520 800 0 0 {name=l47 lab=VIN}
T {p mirror unit} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=M12 W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l48 lab=PY}
C {lab_pin.sym} 980 800 0 0 {name=l49 lab=PC}
C {lab_pin.sym} 1020 830 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 1020 800 0 0 {name=l51 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R2 W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l52 lab=PG}
C {lab_pin.sym} 1500 830 0 0 {name=l53 lab=PC}
C {lab_pin.sym} 1480 800 0 0 {name=l54 lab=VSS}
T {p cascode bias, 0.65 V keeps the units saturated} 1540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 800 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 1980 800 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 2020 830 0 0 {name=l57 lab=PG}
C {lab_pin.sym} 2020 800 0 0 {name=l58 lab=VIN}
T {p mirror off in power-down; NBIAS is held at VSS until ENB falls anyway} 2040 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 0 1230 0 0 {name=l60 lab=END}
C {lab_pin.sym} -20 1200 0 0 {name=l61 lab=VSS}
T {END rises about 50 ns after ENB falls, which sets the NCAS kick's length} 40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l62 lab=END}
C {lab_pin.sym} 500 1230 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M14 W=8 L=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l64 lab=VIN}
C {lab_pin.sym} 980 1200 0 0 {name=l65 lab=PG}
C {lab_pin.sym} 1020 1230 0 0 {name=l66 lab=PZ}
C {lab_pin.sym} 1020 1200 0 0 {name=l67 lab=VIN}
T {VREF copy} 1040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1200 0 0 {name=M15 W=8 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l68 lab=PZ}
C {lab_pin.sym} 1480 1200 0 0 {name=l69 lab=PC}
C {lab_pin.sym} 1520 1230 0 0 {name=l70 lab=VREFR}
C {lab_pin.sym} 1520 1200 0 0 {name=l71 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R4 W=1 L=232 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l72 lab=VREFR}
C {lab_pin.sym} 2000 1230 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l74 lab=VSS}
T {sets VREF} 2040 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=M16 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l75 lab=D1}
C {lab_pin.sym} -20 1600 0 0 {name=l76 lab=VREFR}
C {lab_pin.sym} 20 1630 0 0 {name=l77 lab=BT}
C {lab_pin.sym} 20 1600 0 0 {name=l78 lab=VSS}
T {reference buffer, drives C2 while FAST} 40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1600 0 0 {name=M17 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l79 lab=D2}
C {lab_pin.sym} 480 1600 0 0 {name=l80 lab=VBUF}
C {lab_pin.sym} 520 1630 0 0 {name=l81 lab=BT}
C {lab_pin.sym} 520 1600 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1600 0 0 {name=M18 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l83 lab=BM}
C {lab_pin.sym} 980 1600 0 0 {name=l84 lab=BG}
C {lab_pin.sym} 1020 1630 0 0 {name=l85 lab=D1}
C {lab_pin.sym} 1020 1600 0 0 {name=l86 lab=VSS}
T {cascodes hold both pair drains at one level, so the offset stays flat over VIN} 1040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1600 0 0 {name=M19 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l87 lab=VBUF}
C {lab_pin.sym} 1480 1600 0 0 {name=l88 lab=BG}
C {lab_pin.sym} 1520 1630 0 0 {name=l89 lab=D2}
C {lab_pin.sym} 1520 1600 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1600 0 0 {name=M20 W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l91 lab=VIN}
C {lab_pin.sym} 1980 1600 0 0 {name=l92 lab=PG}
C {lab_pin.sym} 2020 1630 0 0 {name=l93 lab=PB}
C {lab_pin.sym} 2020 1600 0 0 {name=l94 lab=VIN}
T {cascode bias, BT plus VGS plus 0.45 V} 2040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=M21 W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l95 lab=PB}
C {lab_pin.sym} -20 2000 0 0 {name=l96 lab=PC}
C {lab_pin.sym} 20 2030 0 0 {name=l97 lab=BG}
C {lab_pin.sym} 20 2000 0 0 {name=l98 lab=VIN}
C {sky130_fd_pr/res_high_po.sym} 500 2000 0 0 {name=R5 W=1 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1970 0 0 {name=l99 lab=BG}
C {lab_pin.sym} 500 2030 0 0 {name=l100 lab=BGD}
C {lab_pin.sym} 480 2000 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2000 0 0 {name=M22 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l102 lab=BGD}
C {lab_pin.sym} 980 2000 0 0 {name=l103 lab=BGD}
C {lab_pin.sym} 1020 2030 0 0 {name=l104 lab=BT}
C {lab_pin.sym} 1020 2000 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 2000 0 0 {name=M23 W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l106 lab=VIN}
C {lab_pin.sym} 1480 2000 0 0 {name=l107 lab=BM}
C {lab_pin.sym} 1520 2030 0 0 {name=l108 lab=BM}
C {lab_pin.sym} 1520 2000 0 0 {name=l109 lab=VIN}
T {buffer load, cascoded for the same reason} 1540 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2000 0 0 {name=M24 W=16 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l110 lab=VIN}
C {lab_pin.sym} 1980 2000 0 0 {name=l111 lab=BM}
C {lab_pin.sym} 2020 2030 0 0 {name=l112 lab=BC}
C {lab_pin.sym} 2020 2000 0 0 {name=l113 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=M25 W=16 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l114 lab=BC}
C {lab_pin.sym} -20 2400 0 0 {name=l115 lab=PC}
C {lab_pin.sym} 20 2430 0 0 {name=l116 lab=VBUF}
C {lab_pin.sym} 20 2400 0 0 {name=l117 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 2400 0 0 {name=M26 W=5 L=2 nf=1 mult=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l118 lab=BT}
C {lab_pin.sym} 480 2400 0 0 {name=l119 lab=NTAIL}
C {lab_pin.sym} 520 2430 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 520 2400 0 0 {name=l121 lab=VSS}
T {buffer tail, slews C2 to VREF in about 60 ns} 540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2400 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l122 lab=VBUF}
C {lab_pin.sym} 980 2400 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 1020 2430 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=l125 lab=VSS}
T {VBUF and VREF to VSS in power-down} 1040 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 2400 0 0 {name=M28 W=8 L=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l126 lab=VIN}
C {lab_pin.sym} 1480 2400 0 0 {name=l127 lab=PG}
C {lab_pin.sym} 1520 2430 0 0 {name=l128 lab=PT}
C {lab_pin.sym} 1520 2400 0 0 {name=l129 lab=VIN}
T {own diode for the tails, so their kicks stay off NBIAS} 1540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2400 0 0 {name=M29 W=8 L=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l130 lab=PT}
C {lab_pin.sym} 1980 2400 0 0 {name=l131 lab=PC}
C {lab_pin.sym} 2020 2430 0 0 {name=l132 lab=NTAIL}
C {lab_pin.sym} 2020 2400 0 0 {name=l133 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2800 0 0 {name=M30 W=5 L=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l134 lab=NTAIL}
C {lab_pin.sym} -20 2800 0 0 {name=l135 lab=NTAIL}
C {lab_pin.sym} 20 2830 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 2800 0 0 {name=M31 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l138 lab=NTAIL}
C {lab_pin.sym} 480 2800 0 0 {name=l139 lab=ENB}
C {lab_pin.sym} 520 2830 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 520 2800 0 0 {name=l141 lab=VSS}
T {NTAIL to VSS in power-down} 540 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2800 0 0 {name=R6 W=0.35 L=1500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2770 0 0 {name=l142 lab=VBUF}
C {lab_pin.sym} 1000 2830 0 0 {name=l143 lab=VREF}
C {lab_pin.sym} 980 2800 0 0 {name=l144 lab=VSS}
T {filter, corner below 100 kHz at ff} 1040 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2800 0 0 {name=C2 W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l145 lab=VREF}
C {lab_pin.sym} 1500 2830 0 0 {name=l146 lab=VSS}
T {filter capacitor} 1540 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2800 0 0 {name=M32 W=16 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l147 lab=VBUF}
C {lab_pin.sym} 1980 2800 0 0 {name=l148 lab=FASTB}
C {lab_pin.sym} 2020 2830 0 0 {name=l149 lab=VREF}
C {lab_pin.sym} 2020 2800 0 0 {name=l150 lab=VBUF}
T {shorts R6 while FAST; own well, so it is on at VIN 3.0 V} 2040 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3200 0 0 {name=M33 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l151 lab=VREF}
C {lab_pin.sym} -20 3200 0 0 {name=l152 lab=FAST}
C {lab_pin.sym} 20 3230 0 0 {name=l153 lab=VREF}
C {lab_pin.sym} 20 3200 0 0 {name=l154 lab=VBUF}
T {half-size dummy takes back the switch charge} 40 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 3200 0 0 {name=M34 W=5 L=2 nf=1 mult=12 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l155 lab=NT}
C {lab_pin.sym} 480 3200 0 0 {name=l156 lab=NTAIL}
C {lab_pin.sym} 520 3230 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 520 3200 0 0 {name=l158 lab=VSS}
T {tail, 120 uA for the load step} 540 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3200 0 0 {name=M35 W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l159 lab=NM}
C {lab_pin.sym} 980 3200 0 0 {name=l160 lab=FB}
C {lab_pin.sym} 1020 3230 0 0 {name=l161 lab=NT}
C {lab_pin.sym} 1020 3200 0 0 {name=l162 lab=VSS}
T {input pair} 1040 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 3200 0 0 {name=M36 W=20 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l163 lab=PGATE}
C {lab_pin.sym} 1480 3200 0 0 {name=l164 lab=VREF}
C {lab_pin.sym} 1520 3230 0 0 {name=l165 lab=NT}
C {lab_pin.sym} 1520 3200 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3200 0 0 {name=M37 W=12 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l167 lab=VIN}
C {lab_pin.sym} 1980 3200 0 0 {name=l168 lab=NM}
C {lab_pin.sym} 2020 3230 0 0 {name=l169 lab=NM}
C {lab_pin.sym} 2020 3200 0 0 {name=l170 lab=VIN}
T {mirror load, short L keeps its pole above 500 MHz} 2040 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3600 0 0 {name=M38 W=12 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l171 lab=VIN}
C {lab_pin.sym} -20 3600 0 0 {name=l172 lab=NM}
C {lab_pin.sym} 20 3630 0 0 {name=l173 lab=PGATE}
C {lab_pin.sym} 20 3600 0 0 {name=l174 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 3600 0 0 {name=M39 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 3570 0 0 {name=l175 lab=VIN}
C {lab_pin.sym} 480 3600 0 0 {name=l176 lab=EN}
C {lab_pin.sym} 520 3630 0 0 {name=l177 lab=PGATE}
C {lab_pin.sym} 520 3600 0 0 {name=l178 lab=VIN}
T {pass device off in power-down} 540 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 3600 0 0 {name=M40 W=100 L=0.5 nf=10 mult=3 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 0 {name=l179 lab=VIN}
C {lab_pin.sym} 980 3600 0 0 {name=l180 lab=PGATE}
C {lab_pin.sym} 1020 3630 0 0 {name=l181 lab=VDDC}
C {lab_pin.sym} 1020 3600 0 0 {name=l182 lab=VIN}
T {pass device, wide for a small gate swing over the load step} 1040 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3600 0 0 {name=R7 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l183 lab=PGATE}
C {lab_pin.sym} 1500 3630 0 0 {name=l184 lab=NZ}
C {lab_pin.sym} 1480 3600 0 0 {name=l185 lab=VSS}
T {nulling resistor, short enough for 45 deg at 7 mA} 1540 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3600 0 0 {name=C3 W=34 L=34 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 0 {name=l186 lab=NZ}
C {lab_pin.sym} 2000 3630 0 0 {name=l187 lab=VDDC}
T {Miller capacitor, sized for 45 deg with no load} 2040 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4000 0 0 {name=R8 W=3 L=18.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3970 0 0 {name=l188 lab=SENSE}
C {lab_pin.sym} 0 4030 0 0 {name=l189 lab=FB}
C {lab_pin.sym} -20 4000 0 0 {name=l190 lab=VSS}
T {feedback, about 140 uA, trimmed for 1.800 V at tt; its top is the SENSE pin, so a testbench can open the loop} 40 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 4000 0 0 {name=R9 W=3 L=100.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 3970 0 0 {name=l191 lab=FB}
C {lab_pin.sym} 500 4030 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 480 4000 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 4000 0 0 {name=C4 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 3970 0 0 {name=l194 lab=VDDC}
C {lab_pin.sym} 1000 4030 0 0 {name=l195 lab=VSS}
T {decoupling, MIM} 1040 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4000 0 0 {name=M41 W=10 L=10 nf=1 mult=40 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1480 4000 0 0 {name=l197 lab=VDDC}
C {lab_pin.sym} 1520 4030 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 1520 4000 0 0 {name=l199 lab=VSS}
T {decoupling, MOS} 1540 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 4000 0 0 {name=M42 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 0 {name=l200 lab=NCAS}
C {lab_pin.sym} 1980 4000 0 0 {name=l201 lab=NCAS}
C {lab_pin.sym} 2020 4030 0 0 {name=l202 lab=NBIAS}
C {lab_pin.sym} 2020 4000 0 0 {name=l203 lab=VIN}
T {start-up: with the bias off, IBIAS lifts NBIAS over NCAS and this pulls NCAS up; off once NCAS sits above NBIAS} 2040 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 4400 0 0 {name=M43 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l204 lab=VBUF}
C {lab_pin.sym} -20 4400 0 0 {name=l205 lab=FAST}
C {lab_pin.sym} 20 4430 0 0 {name=l206 lab=VREF}
C {lab_pin.sym} 20 4400 0 0 {name=l207 lab=VSS}
T {n half of the R6 short: M32 alone is weak while VBUF is still low at ss_hot; off once running} 40 4450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 4400 0 0 {name=M44 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 4370 0 0 {name=l208 lab=END}
C {lab_pin.sym} 480 4400 0 0 {name=l209 lab=ENB}
C {lab_pin.sym} 520 4430 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 520 4400 0 0 {name=l211 lab=VSS}
T {holds END low until the pin switch closes; a kick timed from EN ended before the slow ENB fall at sf, 85 C, and the pin's charge then ran the VREF copy 60 % high} 540 4450 0 0 0.2 0.2 {}
