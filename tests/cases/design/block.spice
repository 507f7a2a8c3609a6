* ----------------------------------------------------------------------------
* block.spice : a block with its bootstrap cell as a schematic subcircuit
* ----------------------------------------------------------------------------
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
XBOOTP vinp bp gp btp bbp dp kgp rstp ph1 ph1b vddi vss tha_bootstrap
XBOOTN vinn bn gn btn bbn dn kgn rstn ph1 ph1b vddi vss tha_bootstrap
XMEXTRA voutp ph1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pipsah_tha

.subckt tha_bootstrap vin b g bt bb d kg rst ph1 ph1b vddi vss
XMSW vin g b bb sky130_fd_pr__nfet_01v8 w=9 l=0.15
XMTP g kg bt bt sky130_fd_pr__pfet_01v8 w=6 l=0.15
XCB bt bb vss tha_boost
.ends tha_bootstrap

.subckt tha_boost a_top a_bot vss
XC1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends tha_boost
