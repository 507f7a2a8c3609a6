* finger case: a comment between the finger line and its card
.subckt pipsah_tha a vss
* fingers XM1 1
* input device
XM1 a a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=1 AS=1 PD=6 PS=6
.ends pipsah_tha
