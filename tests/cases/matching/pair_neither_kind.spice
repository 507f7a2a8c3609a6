* ----------------------------------------------------------------------------
* pair_neither_kind.spice : ports of a switch
* ----------------------------------------------------------------------------
.subckt pair_case a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.25 as=0.25 ps=2.25 w=2 l=0.5
Cw0 a vss 1f
Cw1 b vss 1f
Cw2 g vss 1f
.ends pair_case
