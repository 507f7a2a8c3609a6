* ----------------------------------------------------------------------------
* not_flat.spice : the boost capacitor left as a subcircuit
* ----------------------------------------------------------------------------
.SUBCKT tha_bootstrap vin b g bt bb d kg rst
+ ph1 ph1b vddi vss
X0 vin g__label2xt0 b bb__label4xt1 sky130_fd_pr__nfet_01v8 ad=1.2 pd=9.8 as=1.2 ps=9.8 w=3 l=0.15
X1 g kg bt bt sky130_fd_pr__pfet_01v8 ad=0.8 pd=6.6 as=0.8 ps=6.6 w=3 l=0.15
X2 bt bb vss tha_boost
Rw0 g g__label2xt0 12.5
Rw1 bb bb__label4xt1 3.1
Cw0 g__label2xt0 vss 1.5f
Cw1 bt bb__label4xt1 0.2f
.ENDS tha_bootstrap
