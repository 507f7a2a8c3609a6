* chain.spice : three inverters in a row for the generator's shared channels
.subckt chain a d vddi vss
* fingers XMP1 1
XMP1 b a vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* fingers XMP2 1
XMP2 c b vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* fingers XMP3 1
XMP3 d c vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* fingers XMN1 1
XMN1 b a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* fingers XMN2 2
XMN2 c b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
* fingers XMN3 1
XMN3 d c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends chain
