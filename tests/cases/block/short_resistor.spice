* block check case: a resistor card without its body terminal
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L=3
XRB0 vddi vss sky130_fd_pr__res_high_po_0p69 L=3
.ends pipsah_tha
