* ----------------------------------------------------------------------------
* res_ring.spice : two res_high_po units in series
* ----------------------------------------------------------------------------
.subckt res_ring a b m well
XR1 a m well sky130_fd_pr__res_high_po_0p35 L=2
XR2 m b well sky130_fd_pr__res_high_po_0p35 L=2
.ends res_ring
