* ----------------------------------------------------------------------------
* nmos_ring_bad_fingers.spice : a finger line whose count is not a number
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g bulk
* fingers XM1 two
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_ring
