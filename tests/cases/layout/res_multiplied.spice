* res_multiplied.spice : a divider unit with a multiplier the generator does not draw
.subckt divider a b m vddi vss
XR0 a m vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XR1 m n1 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XR2 n2 n1 vddi sky130_fd_pr__res_high_po_0p69 L=2.5 m=2
XR3 n2 n3 vddi sky130_fd_pr__res_high_po_0p69 W=0.69 L=2.5
XR4 n3 b vddi sky130_fd_pr__res_high_po_0p69 L=2.5
* fingers XMN 3
XMN vss m vss vss sky130_fd_pr__nfet_01v8 W=3 L=1
.ends divider
