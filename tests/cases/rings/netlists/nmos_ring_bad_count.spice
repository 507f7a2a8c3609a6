* ----------------------------------------------------------------------------
* nmos_ring_bad_count.spice : nmos_ring with a multiplier that is not a count
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 m=two
.ends nmos_ring
