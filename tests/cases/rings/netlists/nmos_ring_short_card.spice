* ----------------------------------------------------------------------------
* nmos_ring_short_card.spice : nmos_ring with an NMOS card of three nodes
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g vss
XM1 a g vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_ring
