* ----------------------------------------------------------------------------
* nmos_ring_tap_poly_abut.spice : one NMOS finger, bulk on vss
* ----------------------------------------------------------------------------
.subckt nmos_ring_tap_poly_abut a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_ring_tap_poly_abut
