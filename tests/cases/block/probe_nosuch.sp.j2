pipsah_tha block check case: a probe of no net
* ---------------------------------------------------------------------------
* probe_nosuch.sp.j2 : probe of a net the schematic lacks
* ---------------------------------------------------------------------------
xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

.control
tran 1n 10n
let vgs_sw_p = v(xdut.gp) - v(vinp)
let lost = v(xdut.nosuch)
.endc
.end
