* ties.spice : terminals on the well net for the generator's ring straps
.subckt ties a b c vss
* fingers XMC 1
XMC vss a vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
* fingers XMN 1
XMN b a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* fingers XMD 1
XMD vss b c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends ties
