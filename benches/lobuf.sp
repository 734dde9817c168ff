moolo lobuf: both LO buffers from latch-like quadrature sources, with the delay of every stage

.include benches/common/sources.spice

.param vddc=1.8
.include benches/common/lobuf_bench.spice

Xbuf vddc 0 en ip in qp qn lo_ip lo_in lo_qp lo_qn moolo_lobuf

.end
