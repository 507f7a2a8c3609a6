* block check case: a card whose model is neither a known device nor a subcircuit
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L=3
XRB0 vddi vss vddi sky130_fd_pr__res_high_po_0p69 L=3
XHOLD voutn vinp voutp vinn vss tha_hold
.ends pipsah_tha
