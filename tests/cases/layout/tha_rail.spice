* tha_rail.spice : the rail cell as rendered from the sizes, for the rail floorplan's tests
.subckt tha_rail vdd vddi vss

* vddi divider, every unit over an n-well on vddi
XRT0 vdd vddi vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB0 vddi vb_1 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB1 vb_1 vb_2 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB2 vb_2 vb_3 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB3 vb_3 vb_4 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB4 vb_4 vb_5 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB5 vb_5 vb_6 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB6 vb_6 vb_7 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB7 vb_7 vb_8 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB8 vb_8 vb_9 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB9 vb_9 vb_10 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB10 vb_10 vb_11 vddi sky130_fd_pr__res_high_po_0p69 L=2.5
XRB11 vb_11 vss vddi sky130_fd_pr__res_high_po_0p69 L=2.5

* vddi decoupling
* fingers XMDEC 32
XMDEC vss vddi vss vss sky130_fd_pr__nfet_01v8 W=320 L=10 AD=44.8 AS=47.7 PD=329 PS=349.5
.ends tha_rail
