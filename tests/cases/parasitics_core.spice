* a small extracted cell: device lines, wiring capacitors and one shorted capacitor
.subckt moolo_core IP IN QP VSS
X0 IP IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
Cw0 IP VSS 2.5e-15
Cw1 IP IN 1f
Cw2 VSS VSS 4e-15
Cw3 IN VSS 0.0
Cw4 QP QP 1e-15
Cw5 VSS IN 0.5e-15
.ends
