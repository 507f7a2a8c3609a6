* wells.spice : two PMOS and an NMOS whose regions need unequal gaps
.subckt wells a b g vddi vss
* fingers XMP 2
XMP a g vddi vddi sky130_fd_pr__pfet_01v8 W=2 L=0.15
* fingers XMQ 1
XMQ b g vddi vddi sky130_fd_pr__pfet_01v8 W=1 L=0.15
* fingers XMN 2
XMN b g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* fingers XMM 1
XMM a g vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends wells
