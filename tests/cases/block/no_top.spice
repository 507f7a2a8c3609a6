* block check case: a netlist whose top subcircuit is not pipsah_tha
.subckt tha_other vin vout vddi vss
XMP1 vout vin vddi vddi sky130_fd_pr__pfet_01v8 W=1 L=0.15
XR1 vddi vout vddi sky130_fd_pr__res_high_po_0p69 L=3
.ends tha_other
