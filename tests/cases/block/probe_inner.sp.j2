pipsah_tha block check case: a probe of a net inside tha_hold
* ---------------------------------------------------------------------------
* probe_inner.sp.j2 : probe of a net that only tha_hold holds
* ---------------------------------------------------------------------------
xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

.control
tran 1n 10n
let middle = v(xdut.hold_mid)
.endc
.end
