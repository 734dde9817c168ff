* moolo pn find: kicked tank at one bank code, for the code that puts the LO at 1575.42 MHz
* (body of a deck; benches/pn.py puts the corner's models, the cells and the run's parameters in front)

.include $ROOT/benches/common/sources.spice
.include $ROOT/benches/pn/core.spice

.control
set num_threads=1
set wr_singlescale
option interp
save v(g1) v(g2) v(ip) v(in)
tran 10p $&tstop 0 10p
wrdata find v(g1) v(g2) v(ip) v(in)
.endc

.end
