* ----------------------------------------------------------------------------
* iso_nmos_fingers.spice : iso_nmos with a card of two fingers by its line
* ----------------------------------------------------------------------------
.subckt iso_nmos a b g bulk well
* fingers XM1 2
XM1 a g b bulk sky130_fd_pr__nfet_01v8 W=2 L=0.3
.ends iso_nmos
