* ----------------------------------------------------------------------------
* pmos_other_well.spice : one PMOS finger, bulk on vdd
* ----------------------------------------------------------------------------
.subckt pmos_other_well a b g vdd
XM1 a g b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3
.ends pmos_other_well
