* ----------------------------------------------------------------------------
* nmos_ring_other_cell.spice : a netlist of another cell
* ----------------------------------------------------------------------------
.subckt nmos_other a b g vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.3
.ends nmos_other
