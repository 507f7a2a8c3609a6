* ----------------------------------------------------------------------------
* nmos_ring_loose_continuation.spice : a continuation line before any card
* ----------------------------------------------------------------------------
+ W=1
.subckt nmos_ring a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_ring
