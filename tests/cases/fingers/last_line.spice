* finger case: a finger line at the end, above no card
.subckt pipsah_tha a vss
XR1 a vss vss sky130_fd_pr__res_high_po_0p69 L=2
.ends pipsah_tha
* fingers XM1 1
