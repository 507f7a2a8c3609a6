* ----------------------------------------------------------------------------
* nmos_ring_unknown_card.spice : nmos_ring with a resistor card
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
R1 a b 10
.ends nmos_ring
