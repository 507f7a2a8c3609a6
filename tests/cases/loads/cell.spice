* ----------------------------------------------------------------------------
* cell.spice : extracted-style bootstrap cell with net pieces
* ----------------------------------------------------------------------------
.subckt tha_bootstrap vin b g bt bb d kg rst ph1 ph1b vddi vss
X0 vin g__label2xt0 b bb__label4xt1 sky130_fd_pr__nfet_01v8 ad=1.2 pd=9.8 as=1.3 ps=9.9 w=3 l=0.15
X1 g__label2xt1 kg bt bt sky130_fd_pr__pfet_01v8 ad=0.8 pd=6.6 as=0.9 ps=6.7 w=3 l=0.15
X2 bt bb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 g__label2xt1 vddi d d sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.2 as=0.6 ps=4.3 w=4 l=0.15
X4 d ph1b vss vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.3 ps=2.6 w=1 l=0.15
X5 bb rst vss__label9xt0 vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.4 as=0.3 ps=2.6 w=1 l=0.15
X6 kg g bt__label3xt0 bt sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.15 ps=1.3 w=1 l=0.15
Rw0 g g__label2xt0 12.5
Rw1 g g__label2xt1 20
Rw2 bb bb__label4xt1 3.1
Rw3 bt bt__label3xt0 0.5
Rw4 vss vss__label9xt0 2.2
Cw0 g__label2xt0 vss 1.5f
Cw1 g__label2xt1 untied_substrate 0.25f
Cw2 g g__label2xt0 0.4f
Cw3 g bt__label3xt0 2e-16
Cw4 bt bb__label4xt1 0.002p
Cw5 bt__label3xt0 vss__label9xt0 3.5f
Cw6 bb vddi 5.2f
Cw7 bb__label4xt1 0 800a
Cw8 d vss 1.1e-15
Cw9 d g__label2xt1 0.3F
Cw10 kg vddi 1f
Cw11 vin b 4f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tha_bootstrap
