* ----------------------------------------------------------------------------
* res_ptap_ring.spice : one res_high_po unit
* ----------------------------------------------------------------------------
.subckt res_ptap_ring a b well
XR1 a b well sky130_fd_pr__res_high_po_0p35 L=2
.ends res_ptap_ring
