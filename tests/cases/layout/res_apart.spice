* res_apart.spice : two resistor units that share no net, every head a port
.subckt apart a b c d vddi
XR0 a b vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XR1 c d vddi sky130_fd_pr__res_high_po_0p69 L=2.5
.ends apart
