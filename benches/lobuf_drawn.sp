moolo lobuf drawn: both LO buffers on the corner's supply as VDDC, from latch-like quadrature sources, with the delay of every stage

.param vddc={vdd}
.include benches/common/lobuf_bench.spice

Xbuf vddc 0 en ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf

.end
