* ----------------------------------------------------------------------------
* nmos_ring_bulk.spice : nmos_ring with its bulk on a net of its own
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g bulk
XM1 a g b bulk sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_ring
