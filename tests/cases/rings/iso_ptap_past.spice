* ----------------------------------------------------------------------------
* iso_ptap_past.spice : one NMOS finger, bulk on its own net
* ----------------------------------------------------------------------------
.subckt iso_ptap_past a b g bulk well
XM1 a g b bulk sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends iso_ptap_past
