* ----------------------------------------------------------------------------
* nmos_ring_instance_short.spice : an instance with one node too few
* ----------------------------------------------------------------------------
.subckt inner d g s w
XM1 d g s w sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends inner
.subckt nmos_ring a b g bulk
XI1 a g b inner
.ends nmos_ring
