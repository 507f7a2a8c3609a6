* ----------------------------------------------------------------------------
* res_other_well.spice : one res_high_po unit
* ----------------------------------------------------------------------------
.subckt res_other_well a b well
XR1 a b well sky130_fd_pr__res_high_po_0p35 L=2
.ends res_other_well
