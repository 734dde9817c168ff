v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {input inverter on VDDL, 5 V devices since VDDL reaches the 1.8 V rating} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M3 W=40 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=LA}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {pull-down, 2x margin at VGS 1.6 V, -40 C} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 W=40 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=LB}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=LB}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=LA}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VIN}
T {weak latch} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=LA}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=LB}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=LA}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VIN}
T {keeper pulls LA up with VDDL absent; a single 20 um device, since the models stop at 20 um and a node between two in series floats} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=M13 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l49 lab=LB}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=LA}
C {lab_pin.sym} 520 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l52 lab=VSS}
T {holds LB low while LA is high, so OUTB is defined with VDDL absent} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 400 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=LA}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VIN}
T {output buffer} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=M9 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=LA}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 1480 400 0 0 {name=l38 lab=LB}
C {lab_pin.sym} 1520 430 0 0 {name=l39 lab=OUTB}
C {lab_pin.sym} 1520 400 0 0 {name=l40 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=M11 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l41 lab=OUTB}
C {lab_pin.sym} 1980 400 0 0 {name=l42 lab=LB}
C {lab_pin.sym} 2020 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l44 lab=VSS}
T {5 V nfets that sit fully on are 2 um long, 4 um with the gate at VIN, because shorter ones give negative thermal noise in the kit model and void .noise} 1040 700 0 0 0.2 0.2 {}
