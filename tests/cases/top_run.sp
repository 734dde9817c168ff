* top post test: the run folder's netlist, a few devices under xdut
Vvin vin 0 3.3
Xdut vin 0 cell
.subckt cell VIN VSS
XM1 vddc g1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 mult=1 m=1
XC1 VIN VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends cell
.control
tran 1n 1u
.endc
.end
