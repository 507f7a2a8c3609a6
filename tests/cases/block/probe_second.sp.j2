pipsah_tha block check case: a good probe and a bad one on the same line
* ---------------------------------------------------------------------------
* probe_second.sp.j2 : differential probe and .ic with one wrong name each
* ---------------------------------------------------------------------------
xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

.ic v(xdut.gp)=0 v(xdut.bbq)=0

.control
tran 1n 10n
let gate_bulk = v(xdut.gn, xdut.bbm)
.endc
.end
