* ----------------------------------------------------------------------------
* mim_ring_corner.spice : one active MiM unit and seven dummies
* ----------------------------------------------------------------------------
.subckt mim_ring_corner a_top a_bot vss
XC1 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA a_top a_bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC6 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC7 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends mim_ring_corner
