* finger case: a cell placed twice, holding a cell of its own
.subckt pipsah_tha a b vss
X1 a m vss half
X2 b m vss half
* fingers XM9 4
XM9 m a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1 AS=1 PD=6 PS=6
.ends pipsah_tha

.subckt half in out vss
* fingers XM1 3
XM1 out in inner vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 AD=0.5 AS=0.25 PD=4 PS=3
XL inner vss leaf
.ends half

.subckt leaf x vss
* fingers XM2 1
XM2 x vss vss vss sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.1 AS=0.2 PD=2 PS=2
XR1 x vss vss sky130_fd_pr__res_high_po_0p69 L=2
.ends leaf
