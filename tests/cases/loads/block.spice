* ----------------------------------------------------------------------------
* block.spice : extracted-style block, the p half's boosted nets
* ----------------------------------------------------------------------------
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
X0 vin gp__label2xt0 b bbp__label4xt1 sky130_fd_pr__nfet_01v8 ad=1.2 pd=9.8 as=1.3 ps=9.9 w=3 l=0.15
X1 gp__label2xt1 kg btp btp sky130_fd_pr__pfet_01v8 ad=0.8 pd=6.6 as=0.9 ps=6.7 w=3 l=0.15
X2 btp bbp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 gp__label2xt1 vddi dp dp sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.2 as=0.6 ps=4.3 w=4 l=0.15
X4 dp ph1b vss vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.3 ps=2.6 w=1 l=0.15
X5 bbp rst vss__label9xt0 vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.4 as=0.3 ps=2.6 w=1 l=0.15
X6 kg gp btp__label3xt0 btp sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.15 ps=1.3 w=1 l=0.15
Rw0 gp gp__label2xt0 12.5
Rw1 gp gp__label2xt1 20
Rw2 bbp bbp__label4xt1 3.1
Rw3 btp btp__label3xt0 0.5
Rw4 vss vss__label9xt0 2.2
Cw0 gp__label2xt0 vss 1.5f
Cw1 gp__label2xt1 untied_substrate 0.25f
Cw2 gp gp__label2xt0 0.4f
Cw3 gp btp__label3xt0 2e-16
Cw4 btp bbp__label4xt1 0.002p
Cw5 btp__label3xt0 vss__label9xt0 3.5f
Cw6 bbp vddi 5.2f
Cw7 bbp__label4xt1 0 800a
Cw8 dp vss 1.1e-15
Cw9 dp gp__label2xt1 0.3F
Cw10 kg vddi 1f
Cw11 vin b 4f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pipsah_tha
