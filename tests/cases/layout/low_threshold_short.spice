* low_threshold_short.spice : both PMOS of low threshold at the standard length
.subckt small a b c vddi vss
* fingers XMN 2
XMN a c vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* fingers XMP1 1
XMP1 a c vddi vddi sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
* fingers XMP2 1
XMP2 b a vddi vddi sky130_fd_pr__pfet_01v8_lvt W=1 L=0.15
* fingers XMNB 1
XMNB b a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends small
