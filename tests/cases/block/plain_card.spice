* block check case: a plain capacitor card, which the check does not read
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L=3
XRB0 vddi vss vddi sky130_fd_pr__res_high_po_0p69 L=3
C1 vddi vss 1p
.ends pipsah_tha
