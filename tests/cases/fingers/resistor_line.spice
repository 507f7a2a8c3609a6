* finger case: a finger line above a resistor
.subckt pipsah_tha a vss
* fingers XR1 1
XR1 a vss vss sky130_fd_pr__res_high_po_0p69 L=2
.ends pipsah_tha
