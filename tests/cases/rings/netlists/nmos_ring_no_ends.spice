* ----------------------------------------------------------------------------
* nmos_ring_no_ends.spice : nmos_ring without its .ends card
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
