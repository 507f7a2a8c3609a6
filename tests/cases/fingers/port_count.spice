* finger case: an instance with one node fewer than its subcircuit's ports
.subckt pipsah_tha a vss
X1 a half
.ends pipsah_tha

.subckt half in vss
* fingers XM1 1
XM1 in in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=1 AS=1 PD=6 PS=6
.ends half
