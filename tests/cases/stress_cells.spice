* cells for stress_deck.sp
.subckt block VIN OUT VSS
XM1 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 VIN gate mid VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
XC1 mid VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 VIN gate VSS sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
Cwire OUT VSS 5f
Xtank gate OUT VSS tank
.ends block

.subckt tank A B VSS params: size=1
XV1 A B VSS sky130_fd_pr__cap_var_lvt W=14 L=0.5 VM=1 m=1
.ends tank
