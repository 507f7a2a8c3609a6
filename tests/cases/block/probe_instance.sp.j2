pipsah_tha block check case: a probe through an instance name
* ---------------------------------------------------------------------------
* probe_instance.sp.j2 : probe of a plate through the hold array instance
* ---------------------------------------------------------------------------
xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

.ic v(xdut.xhold.a_top)=0.9
.end
