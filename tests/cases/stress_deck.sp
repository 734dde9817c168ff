* stress check: a small hierarchy with one device of each rated kind
.include stress_cells.spice

Vsup sup 0 3.3
Xdut sup out 0 block
* a bench device beside the macro, never rated
Xload out sup 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
Rload out 0 1k

.control
tran 1n 10n
.endc
.end
