* ----------------------------------------------------------------------------
* iso_nmos_m2.spice : iso_nmos with two NMOS fingers in one card
* ----------------------------------------------------------------------------
.subckt iso_nmos a b g bulk well
XM1 a g b bulk sky130_fd_pr__nfet_01v8 W=1 L=0.3 m=2
.ends iso_nmos
