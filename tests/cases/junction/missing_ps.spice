* ----------------------------------------------------------------------------
* missing_ps.spice : a card without its source perimeter
* ----------------------------------------------------------------------------
.subckt sw a b g vss
X0 a vss a vss sky130_fd_pr__nfet_01v8 ad=0.7125 pd=5.57 as=2.825 ps=22.24 w=2.5 l=0.15
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 w=2.5 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0.35 ps=2.78 w=2.5 l=0.15
X3 a vss a vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.78 as=0 ps=0 w=2.5 l=0.15
.ends sw
