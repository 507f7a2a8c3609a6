* twins.spice : two alike NMOS, one on a and one on b
.subckt twins a b g vss
* fingers XMA 3
XMA a g vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
* fingers XMB 3
XMB b g vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
.ends twins
