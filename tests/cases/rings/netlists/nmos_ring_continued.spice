* ----------------------------------------------------------------------------
* nmos_ring_continued.spice : nmos_ring_bulk with its card on two lines
* ----------------------------------------------------------------------------
.subckt nmos_ring a b g bulk
XM1 a g b
+ bulk sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_ring
