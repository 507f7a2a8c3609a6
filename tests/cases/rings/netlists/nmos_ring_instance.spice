* ----------------------------------------------------------------------------
* nmos_ring_instance.spice : nmos_ring placing a subcircuit whose NMOS bulk
* is the port that the instance ties to a net of its own
* ----------------------------------------------------------------------------
.subckt inner d g s w
XM1 d g s w sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends inner
.subckt nmos_ring a b g bulk
XI1 a g b bulk inner
.ends nmos_ring
