* finger case: a finger line that names another card
.subckt pipsah_tha a vss
* fingers XM2 1
XM1 a a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=1 AS=1 PD=6 PS=6
.ends pipsah_tha
