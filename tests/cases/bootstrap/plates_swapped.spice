* ----------------------------------------------------------------------------
* plates_swapped.spice : bt and bb exchanged in the port list
* ----------------------------------------------------------------------------
.subckt tha_bootstrap vin b g bb bt d kg rst ph1 ph1b vddi vss
X0 bt__label3xt0 bb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X1 bt bb__label4xt0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 g kg bt bt sky130_fd_pr__pfet_01v8 ad=0.8 pd=6.6 as=0.8 ps=6.6 w=3 l=0.15
X3 vin g b bb sky130_fd_pr__nfet_01v8 ad=1.2 pd=9.8 as=1.2 ps=9.8 w=3 l=0.15
Rw0 bt bt__label3xt0 25.0
Rw1 bb bb__label4xt0 4.0
Cw0 bt__label3xt0 bb__label4xt0 2f
Cw1 bt vss 30f
Cw2 bb__label4xt0 untied_substrate 50f
Cw3 bb vddi 10f
Cw4 bt g 3f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tha_bootstrap
