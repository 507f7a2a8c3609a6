* ----------------------------------------------------------------------------
* nmos_ring_unknown_model.spice : nmos_ring with a model of another kit
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g vss
XM1 a g b vss nokit__nfet_01v8 W=1 L=0.3
.ends nmos_ring
