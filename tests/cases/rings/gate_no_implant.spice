* ----------------------------------------------------------------------------
* gate_no_implant.spice : one NMOS finger, bulk on vss
* ----------------------------------------------------------------------------
.subckt gate_no_implant a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends gate_no_implant
