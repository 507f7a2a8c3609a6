pipsah_tha block check case: names outside any voltage probe
* ---------------------------------------------------------------------------
* probe_skipped.sp.j2 : comments, a current probe and upper case
* ---------------------------------------------------------------------------
{# v(xdut.nosuch) in a template comment #}
xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

.control
tran 1n 10n
* v(xdut.nosuch) in a SPICE comment
let supply = i(xdut.vnosuch)
let gate = V(XDUT.GP)
.endc
.end
